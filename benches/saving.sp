seicycle saving: OTA average current, switched bias against always on
.include $ROOT/spice/sha.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/subadc.sp

* One converter core with its own supplies for the two OTAs. An OTA biased always on
* draws, in both phases, the current that the switched OTA draws once settled in its
* active phase. That current is read from the same run, because the output resets and
* the common-mode refresh of these OTAs are timed by their enables and cannot run with
* the bias left on.
.subckt saving_core VINP VINN VREFP VCM VREFN IBIAS CLK RST_N SEL_IN VDD VDD_SHA VDD_MDAC VSS
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP VDD VSS clockgen
XBIAS IBIAS PH1 PH2
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VSS bias_gen
XSHA VINP VINN RESP RESN SEL_IN VHOLDP VHOLDN VCM VCMI_SHA
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ PH1 PH1B PH2 PH2B PH2E PH2EB VDD VDD_SHA VSS sha
XMDAC VHOLDP VHOLDN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VDD_MDAC VSS mdac
XSUB VHOLDP VHOLDN VREFP VREFN CKCMP RST_N CMP_HI CMP_LO VDD VSS subadc
XDEC CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDD VSS dac_decode
.ends saving_core

* supplies, references and bias
Vdd vdd 0 {vdd}
Vsha vdd_sha 0 {vdd}
Vmdac vdd_mdac 0 {vdd}
Vrefp refp_src 0 1.2
Rrefp refp_src vrefp 50
Crefp vrefp 0 2n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 2n
Vrefn refn_src 0 0.6
Rrefn refn_src vrefn 50
Crefn vrefn 0 2n
Ibias vdd ibias 10u

* 2 MHz clock, reset released, input select high in phi2 of every tenth cycle
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclk clk_src clk 200
Vrst rst_n 0 {vdd}
Vsel sel_src 0 PULSE(0 {vdd} 4.7515u 0.2n 0.2n 500n 5u)
Rsel sel_src sel_in 200

* a slow input keeps the residues moving
Vinp vinp_src 0 SIN(0.9 0.25 21.3k 0 0 0)
Vinn vinn_src 0 SIN(0.9 -0.25 21.3k 0 0 0)
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

XCORE vinp vinn vrefp vcm vrefn ibias clk rst_n sel_in vdd vdd_sha vdd_mdac 0 saving_core

.tran 1n 11u
.control
save i(vsha) i(vmdac)
run

* frame averages of the switched OTAs over two frames
meas tran q_sha integ i(vsha) from=1u to=11u
meas tran q_mdac integ i(vmdac) from=1u to=11u
let sha_switched_ua = -1e6 * q_sha / 10u
let mdac_switched_ua = -1e6 * q_mdac / 10u

* settled active-phase currents, the last 100 ns before phi1e and phi2e fall
meas tran i_sha avg i(vsha) from=10.12u to=10.22u
meas tran i_mdac avg i(vmdac) from=10.37u to=10.47u
let sha_on_ua = -1e6 * i_sha
let mdac_on_ua = -1e6 * i_mdac
let ratio_pct = 100 * (sha_switched_ua + mdac_switched_ua) / (sha_on_ua + mdac_on_ua)
echo "sha_switched_ua = $&sha_switched_ua"
echo "mdac_switched_ua = $&mdac_switched_ua"
echo "sha_on_ua = $&sha_on_ua"
echo "mdac_on_ua = $&mdac_on_ua"
echo "ratio_pct = $&ratio_pct"
.endc
.end
