Loop offset from the SHA and MDAC output offsets at zero input
.include $ROOT/benches/include/analog_core.sp

* Zero input, taken by the SHA in phi2 of every even cycle. In the odd cycles the
* MDAC amplifies the held offset with d = 0 from the comparators, while the SHA
* samples the residue as in a conversion.
Vsel sel_src 0 PULSE(0 {vdd} 251n 0.2n 0.2n 499.6n 1u)
Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9

.tran 0.5n 3.05u
.control
save v(vdd) v(xa.xloop.vholdp) v(xa.xloop.vholdn) v(xa.xloop.resp) v(xa.xloop.resn) v(xa.ph1e) v(xa.ph2e)
run

* read the held value at the PH1E fall of cycle 5 and the residue at the PH2E fall after it
let half = 0.5 * v(vdd)[0]
meas tran t_hold when v(xa.ph1e)=$&half fall=1 td=2550n
meas tran t_res when v(xa.ph2e)=$&half fall=1 td=2800n
let t_hold_read = t_hold - 0.5n
let t_res_read = t_res - 0.5n
let held = v(xa.xloop.vholdp) - v(xa.xloop.vholdn)
let residue = v(xa.xloop.resp) - v(xa.xloop.resn)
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
