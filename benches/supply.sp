seicycle supply: average supply current at 200 kS/s over three frames
.include $ROOT/benches/include/converter.sp

* a -0.5 dBFS sine keeps the residues moving
Vinp vinp_src 0 SIN(0.9 0.28319 68.75k 0 0 0)
Vinn vinn_src 0 SIN(0.9 -0.28319 68.75k 0 0 0)

.tran 1n 22.1u 0 5n
.control
save i(vdd) i(vrefp) i(vvcm) i(vrefn)
run

* average over three whole frames after the first sample
meas tran vdd_charge integ i(vdd) from=7u to=22u
meas tran ref_charge_p integ i(vrefp) from=7u to=22u
meas tran ref_charge_c integ i(vvcm) from=7u to=22u
meas tran ref_charge_n integ i(vrefn) from=7u to=22u
let current_ma = -1e3 * vdd_charge / 15u
let ref_current_ua = 1e6 * (abs(ref_charge_p) + abs(ref_charge_c) + abs(ref_charge_n)) / 15u
echo "current_ma = $&current_ma"
echo "ref_current_ua = $&ref_current_ua"
.endc
.end
