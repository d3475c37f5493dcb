Loop offset from the SHA and MDAC output offsets at zero input
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/sha.sp

* supplies and bias current
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 10u

* references, 50 ohm with external decoupling
VREFPS VREFPS 0 1.2
RREFP VREFPS VREFP 50
CREFP VREFP 0 10n
VCMS VCMS 0 0.9
RCM VCMS VCM 50
CCM VCM 0 10n
VREFNS VREFNS 0 0.6
RREFN VREFNS VREFN 50
CREFN VREFN 0 10n

* 2 MHz clock through 200 ohm
VCLK CLKS 0 PULSE(0 {vdd} 0 0.5n 0.5n 249.5n 500n)
RCLK CLKS CLK 200
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP VDD VSS clockgen
CCKCMP CKCMP 0 20f

XBIAS IBIAS PH1 PH2
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VSS bias_gen

* zero differential input through 100 ohm, sampled every cycle
RINP VCM VINP 100
RINN VCM VINN 100
VSEL SELS 0 {vdd}
RSEL SELS SEL_IN 300
XSHA VINP VINN RESP RESN SEL_IN VHOLDP VHOLDN VCM VCMI_SHA
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ PH1 PH1B PH2 PH2B PH2E PH2EB VDD VDD VSS sha

* MDAC amplifying the held offset with d = 0
VHI HIS 0 0
RHI HIS CMP_HI 300
VLO LOS 0 {vdd}
RLO LOS CMP_LO 300
XDEC CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDD VSS dac_decode
XMDAC VHOLDP VHOLDN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VDD VSS mdac

* comparator inputs on the held value
CHOLDP VHOLDP 0 30f
CHOLDN VHOLDN 0 30f

.tran 0.5n 2.6u
.control
save v(vdd) v(vholdp) v(vholdn) v(resp) v(resn) v(ph1e) v(ph2e)
run

* read the held value at the fifth PH1E fall and the residue at the PH2E fall after it
let half = 0.5 * v(vdd)[0]
meas tran t_hold when v(ph1e)=$&half fall=5
meas tran t_res when v(ph2e)=$&half fall=6
let t_hold_read = t_hold - 0.5n
let t_res_read = t_res - 0.5n
let held = v(vholdp) - v(vholdn)
let residue = v(resp) - v(resn)
meas tran v_hold find held at=$&t_hold_read
meas tran v_res find residue at=$&t_res_read

* refer each stage's output offset to its OTA input, then to the converter input
let vos_sha = 0.85 * v_hold
let vos_mdac = 0.45 * (v_res - 2 * v_hold)
let vos_sha_mv = 1e3 * vos_sha
let vos_mdac_mv = 1e3 * vos_mdac
let loop_mv = 1e3 * (2.35 * vos_sha + 2.22 * vos_mdac)
echo "vos_sha_mv = $&vos_sha_mv"
echo "vos_mdac_mv = $&vos_mdac_mv"
echo "loop_mv = $&loop_mv"
.endc
.end
