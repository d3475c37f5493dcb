seicycle levels: sixteen DC levels across full scale, back to back
.include $ROOT/benches/include/converter.sp

* sixteen levels from -0.58 to +0.58 V; level k is sampled at 6.75 + 5k us
.param step=1.16/15
.param t0=9u
Vinp vinp_src 0 PWL(0 {0.9-0.29}
+ {t0+5u*0} {0.9-0.29} {t0+5u*0+100n} {0.9-0.29+0.5*step*1}
+ {t0+5u*1} {0.9-0.29+0.5*step*1} {t0+5u*1+100n} {0.9-0.29+0.5*step*2}
+ {t0+5u*2} {0.9-0.29+0.5*step*2} {t0+5u*2+100n} {0.9-0.29+0.5*step*3}
+ {t0+5u*3} {0.9-0.29+0.5*step*3} {t0+5u*3+100n} {0.9-0.29+0.5*step*4}
+ {t0+5u*4} {0.9-0.29+0.5*step*4} {t0+5u*4+100n} {0.9-0.29+0.5*step*5}
+ {t0+5u*5} {0.9-0.29+0.5*step*5} {t0+5u*5+100n} {0.9-0.29+0.5*step*6}
+ {t0+5u*6} {0.9-0.29+0.5*step*6} {t0+5u*6+100n} {0.9-0.29+0.5*step*7}
+ {t0+5u*7} {0.9-0.29+0.5*step*7} {t0+5u*7+100n} {0.9-0.29+0.5*step*8}
+ {t0+5u*8} {0.9-0.29+0.5*step*8} {t0+5u*8+100n} {0.9-0.29+0.5*step*9}
+ {t0+5u*9} {0.9-0.29+0.5*step*9} {t0+5u*9+100n} {0.9-0.29+0.5*step*10}
+ {t0+5u*10} {0.9-0.29+0.5*step*10} {t0+5u*10+100n} {0.9-0.29+0.5*step*11}
+ {t0+5u*11} {0.9-0.29+0.5*step*11} {t0+5u*11+100n} {0.9-0.29+0.5*step*12}
+ {t0+5u*12} {0.9-0.29+0.5*step*12} {t0+5u*12+100n} {0.9-0.29+0.5*step*13}
+ {t0+5u*13} {0.9-0.29+0.5*step*13} {t0+5u*13+100n} {0.9-0.29+0.5*step*14}
+ {t0+5u*14} {0.9-0.29+0.5*step*14} {t0+5u*14+100n} {0.9-0.29+0.5*step*15})
Vinn vinn_src 0 PWL(0 {0.9+0.29}
+ {t0+5u*0} {0.9+0.29} {t0+5u*0+100n} {0.9+0.29-0.5*step*1}
+ {t0+5u*1} {0.9+0.29-0.5*step*1} {t0+5u*1+100n} {0.9+0.29-0.5*step*2}
+ {t0+5u*2} {0.9+0.29-0.5*step*2} {t0+5u*2+100n} {0.9+0.29-0.5*step*3}
+ {t0+5u*3} {0.9+0.29-0.5*step*3} {t0+5u*3+100n} {0.9+0.29-0.5*step*4}
+ {t0+5u*4} {0.9+0.29-0.5*step*4} {t0+5u*4+100n} {0.9+0.29-0.5*step*5}
+ {t0+5u*5} {0.9+0.29-0.5*step*5} {t0+5u*5+100n} {0.9+0.29-0.5*step*6}
+ {t0+5u*6} {0.9+0.29-0.5*step*6} {t0+5u*6+100n} {0.9+0.29-0.5*step*7}
+ {t0+5u*7} {0.9+0.29-0.5*step*7} {t0+5u*7+100n} {0.9+0.29-0.5*step*8}
+ {t0+5u*8} {0.9+0.29-0.5*step*8} {t0+5u*8+100n} {0.9+0.29-0.5*step*9}
+ {t0+5u*9} {0.9+0.29-0.5*step*9} {t0+5u*9+100n} {0.9+0.29-0.5*step*10}
+ {t0+5u*10} {0.9+0.29-0.5*step*10} {t0+5u*10+100n} {0.9+0.29-0.5*step*11}
+ {t0+5u*11} {0.9+0.29-0.5*step*11} {t0+5u*11+100n} {0.9+0.29-0.5*step*12}
+ {t0+5u*12} {0.9+0.29-0.5*step*12} {t0+5u*12+100n} {0.9+0.29-0.5*step*13}
+ {t0+5u*13} {0.9+0.29-0.5*step*13} {t0+5u*13+100n} {0.9+0.29-0.5*step*14}
+ {t0+5u*14} {0.9+0.29-0.5*step*14} {t0+5u*14+100n} {0.9+0.29-0.5*step*15})
* steps of up to 5 ns in the quiet parts of each phase
.tran 1n 87.3u 0 5n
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
wrdata levels_wave.txt vdd valid sel_in cmp_hi cmp_lo ph2 vin code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
.endc
.end
