seicycle supply: average supply current at 200 kS/s over three frames
.include $ROOT/benches/include/converter.sp

* a -0.5 dBFS sine keeps the residues moving
Vinp vinp_src 0 SIN(0.9 0.28319 68.75k 0 0 0)
Vinn vinn_src 0 SIN(0.9 -0.28319 68.75k 0 0 0)

.tran 1n 22.1u 0 5n
.control
save i(vdd) i(vbsup) i(vrefp) i(vvcm) i(vrefn)
run

* charge from each source over three whole frames after the first sample
meas tran q_vdd integ i(vdd) from=7u to=22u
meas tran q_ibias integ i(vbsup) from=7u to=22u
meas tran q_vrefp integ i(vrefp) from=7u to=22u
meas tran q_vcm integ i(vvcm) from=7u to=22u
meas tran q_vrefn integ i(vrefn) from=7u to=22u

* Count each reference by its magnitude, because the converter can return
* charge to one of them while it draws from another.
let vdd_ma = -1e3 * q_vdd / 15u
let ibias_ma = -1e3 * q_ibias / 15u
let vrefp_ma = 1e3 * abs(q_vrefp) / 15u
let vcm_ma = 1e3 * abs(q_vcm) / 15u
let vrefn_ma = 1e3 * abs(q_vrefn) / 15u
let current_ma = vdd_ma + ibias_ma + vrefp_ma + vcm_ma + vrefn_ma
echo "vdd_ma = $&vdd_ma"
echo "ibias_ma = $&ibias_ma"
echo "vrefp_ma = $&vrefp_ma"
echo "vcm_ma = $&vcm_ma"
echo "vrefn_ma = $&vrefn_ma"
echo "current_ma = $&current_ma"
.endc
.end
