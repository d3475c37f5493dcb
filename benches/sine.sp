seicycle sine: 32 coherent samples of a -0.5 dBFS sine
.include $ROOT/benches/include/converter.sp

* 11 cycles in 32 samples at 200 kS/s, 0.566 V differential peak
Vinp vinp_src 0 SIN(0.9 0.28319 68.75k 0 0 0)
Vinn vinn_src 0 SIN(0.9 -0.28319 68.75k 0 0 0)

* steps of up to 5 ns in the quiet parts of each phase
.tran 1n 167.3u 0 5n
.control
save v(vdd) v(valid) v(xdut.sel_in) v(xdut.cmp_hi) v(xdut.cmp_lo) v(xdut.xanalog.ph2) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run

* write the conversions for the post script
let sel_in = v(xdut.sel_in)
let cmp_hi = v(xdut.cmp_hi)
let cmp_lo = v(xdut.cmp_lo)
let ph2 = v(xdut.xanalog.ph2)
let vin = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sine_wave.txt vdd valid sel_in cmp_hi cmp_lo ph2 vin code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
.endc
.end
