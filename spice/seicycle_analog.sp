* seicycle analog core
.subckt seicycle_analog VINP VINN VREFP VCM VREFN IBIAS CLK RST_N SEL_IN CMP_HI CMP_LO VDD VSS

XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP VDD VSS clockgen

XBIAS IBIAS PH1 PH2
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VSS bias_gen

* the OTAs share the core supply, and the MDAC's resets and clamps follow its enables
XLOOP VINP VINN VREFP VCM VREFN RST_N SEL_IN CMP_HI CMP_LO
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VDD VDD VSS seicycle_loop

.ends seicycle_analog
