* seicycle conversion loop
.subckt seicycle_loop VINP VINN VREFP VCM VREFN RST_N SEL_IN CMP_HI CMP_LO
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ MDAC_HOLD1 MDAC_HOLD1B MDAC_HOLD2 MDAC_HOLD2B
+ VCMI_SHA VCMI_MDAC VDD VDDA_SHA VDDA_MDAC VSS

XSHA VINP VINN RESP RESN SEL_IN VHOLDP VHOLDN VCM VCMI_SHA
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ PH1 PH1B PH2 PH2B PH2E PH2EB VDD VDDA_SHA VSS sha

XMDAC VHOLDP VHOLDN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ MDAC_HOLD1 MDAC_HOLD1B MDAC_HOLD2 MDAC_HOLD2B
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VDDA_MDAC VSS mdac

XSUB VHOLDP VHOLDN VREFP VREFN CKCMP RST_N CMP_HI CMP_LO VDD VSS subadc

XDEC CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDD VSS dac_decode

* wire estimate, phase lines across the core, 300 um each
Cw_PH1 PH1 VSS 30f
Cw_PH1B PH1B VSS 30f
Cw_PH2 PH2 VSS 30f
Cw_PH2B PH2B VSS 30f
Cw_PH1E PH1E VSS 20f
Cw_PH1EB PH1EB VSS 20f
Cw_PH2E PH2E VSS 20f
Cw_PH2EB PH2EB VSS 20f

* wire estimate, residue from the MDAC back to the SHA, 150 um
Cw_RESP RESP VSS 15f
Cw_RESN RESN VSS 15f

* wire estimate, held value to the MDAC and the comparators, 150 um
Cw_VHOLDP VHOLDP VSS 15f
Cw_VHOLDN VHOLDN VSS 15f

* wire estimate, digits to the decoder and the logic, 100 um
Cw_CMP_HI CMP_HI VSS 10f
Cw_CMP_LO CMP_LO VSS 10f

* wire estimate, bias and enable lines, 200 um
Cw_SHA_EN1 SHA_EN1 VSS 20f
Cw_SHA_EN2 SHA_EN2 VSS 20f
Cw_MDAC_EN1 MDAC_EN1 VSS 20f
Cw_MDAC_EN2 MDAC_EN2 VSS 20f

* wire estimate, input select across the core, 300 um
Cw_SEL_IN SEL_IN VSS 30f

.ends seicycle_loop
