seicycle saving: OTA average current, switched bias against a copy biased always on
.include $ROOT/benches/include/cells.sp

* Two copies of the core, each with its clock generator, bias generator and conversion
* loop, on the same clock, inputs and references. Copy S is the product, its OTAs
* switched in their own stage's sampling phase. Copy A has the same devices with the
* OTAs' enables tied on; its output resets, common-mode refresh and clamps still run on
* their phases, the SHA's from PH2 and the MDAC's from its hold pins, which copy A's bias
* generator drives from its enables as the product's parent does. Each OTA has its own
* supply source in each copy, so the four currents are read apart.

* supplies, references and bias
Vdd vdd 0 {vdd}
Vsha_s vdd_sha_s 0 {vdd}
Vmdac_s vdd_mdac_s 0 {vdd}
Vsha_a vdd_sha_a 0 {vdd}
Vmdac_a vdd_mdac_a 0 {vdd}
Vrefp refp_src 0 1.2
Rrefp refp_src vrefp 50
Crefp vrefp 0 2n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 2n
Vrefn refn_src 0 0.6
Rrefn refn_src vrefn 50
Crefn vrefn 0 2n
Ibias_s vdd ibias_s 10u
Ibias_a vdd ibias_a 10u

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

* copy S, switched as in the product
XCLK_S clk s_ph1 s_ph1b s_ph1e s_ph1eb s_ph2 s_ph2b s_ph2e s_ph2eb s_ckcmp vdd 0 clockgen
XBIAS_S ibias_s s_ph1 s_ph2
+ s_sha_vbn s_sha_vbnc s_sha_vbp s_sha_vbpc s_sha_vcmref s_sha_en1 s_sha_en1b s_sha_en2 s_sha_en2b
+ s_mdac_vbn s_mdac_vbnc s_mdac_vbp s_mdac_vbpc s_mdac_vcmref s_mdac_vclamp
+ s_mdac_en1 s_mdac_en1b s_mdac_en2 s_mdac_en2b
+ s_vcmi_sha s_vcmi_mdac vdd 0 bias_gen
XLOOP_S vinp vinn vrefp vcm vrefn rst_n sel_in s_cmp_hi s_cmp_lo
+ s_ph1 s_ph1b s_ph1e s_ph1eb s_ph2 s_ph2b s_ph2e s_ph2eb s_ckcmp
+ s_sha_vbn s_sha_vbnc s_sha_vbp s_sha_vbpc s_sha_vcmref s_sha_en1 s_sha_en1b s_sha_en2 s_sha_en2b
+ s_mdac_vbn s_mdac_vbnc s_mdac_vbp s_mdac_vbpc s_mdac_vcmref s_mdac_vclamp
+ s_mdac_en1 s_mdac_en1b s_mdac_en2 s_mdac_en2b
+ s_mdac_en1 s_mdac_en1b s_mdac_en2 s_mdac_en2b
+ s_vcmi_sha s_vcmi_mdac vdd vdd_sha_s vdd_mdac_s 0 seicycle_loop

* copy A, the OTAs' enables tied on, the MDAC's holds on their phases
XCLK_A clk a_ph1 a_ph1b a_ph1e a_ph1eb a_ph2 a_ph2b a_ph2e a_ph2eb a_ckcmp vdd 0 clockgen
XBIAS_A ibias_a a_ph1 a_ph2
+ a_sha_vbn a_sha_vbnc a_sha_vbp a_sha_vbpc a_sha_vcmref a_sha_en1 a_sha_en1b a_sha_en2 a_sha_en2b
+ a_mdac_vbn a_mdac_vbnc a_mdac_vbp a_mdac_vbpc a_mdac_vcmref a_mdac_vclamp
+ a_mdac_en1 a_mdac_en1b a_mdac_en2 a_mdac_en2b
+ a_vcmi_sha a_vcmi_mdac vdd 0 bias_gen
XLOOP_A vinp vinn vrefp vcm vrefn rst_n sel_in a_cmp_hi a_cmp_lo
+ a_ph1 a_ph1b a_ph1e a_ph1eb a_ph2 a_ph2b a_ph2e a_ph2eb a_ckcmp
+ a_sha_vbn a_sha_vbnc a_sha_vbp a_sha_vbpc a_sha_vcmref vdd 0 vdd 0
+ a_mdac_vbn a_mdac_vbnc a_mdac_vbp a_mdac_vbpc a_mdac_vcmref a_mdac_vclamp
+ vdd 0 vdd 0
+ a_mdac_en1 a_mdac_en1b a_mdac_en2 a_mdac_en2b
+ a_vcmi_sha a_vcmi_mdac vdd vdd_sha_a vdd_mdac_a 0 seicycle_loop

.tran 1n 11u
.control
save i(vsha_s) i(vmdac_s) i(vsha_a) i(vmdac_a)
run

* frame averages over two frames, after the first microsecond
meas tran q_sha_s integ i(vsha_s) from=1u to=11u
meas tran q_mdac_s integ i(vmdac_s) from=1u to=11u
meas tran q_sha_a integ i(vsha_a) from=1u to=11u
meas tran q_mdac_a integ i(vmdac_a) from=1u to=11u
let sha_switched_ua = -1e6 * q_sha_s / 10u
let mdac_switched_ua = -1e6 * q_mdac_s / 10u
let sha_on_ua = -1e6 * q_sha_a / 10u
let mdac_on_ua = -1e6 * q_mdac_a / 10u
let sha_pct = 100 * sha_switched_ua / sha_on_ua
let mdac_pct = 100 * mdac_switched_ua / mdac_on_ua
let ratio_pct = 100 * (sha_switched_ua + mdac_switched_ua) / (sha_on_ua + mdac_on_ua)
echo "sha_switched_ua = $&sha_switched_ua"
echo "mdac_switched_ua = $&mdac_switched_ua"
echo "sha_on_ua = $&sha_on_ua"
echo "mdac_on_ua = $&mdac_on_ua"
echo "sha_pct = $&sha_pct"
echo "mdac_pct = $&mdac_pct"
echo "ratio_pct = $&ratio_pct"
.endc
.end
