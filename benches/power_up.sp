seicycle power_up: first code after the supply ramps from 0 V
.include $ROOT/benches/include/converter_dut.sp

* supply, bias and references ramp together over 10 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vrefp refp_src 0 PWL(0 0 10u 1.2)
Vvcm vcm_src 0 PWL(0 0 10u 0.9)
Vrefn refn_src 0 PWL(0 0 10u 0.6)
Vbsup bsup 0 PWL(0 0 10u {vdd})
Ibias bsup ibias PWL(0 0 10u 10u)

* 2 MHz clock from a driver on the ramping supply, 1 ns edges
Vclku clk_unit 0 PULSE(0 1 0 1n 1n 249n 500n)
Bclk clk_src 0 V = v(vdd) * v(clk_unit)

* reset released 1 us after the supply settles
Vrst rst_src 0 PWL(0 0 11u 0 11.001u {vdd})

* +0.5 V differential on a common mode that follows the supply ramp
Vinp vinp_src 0 PWL(0 0 10u 1.15)
Vinn vinn_src 0 PWL(0 0 10u 0.65)

.options klu
.tran 1n 38u 0 5n
.control
save v(vdd) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run

* write the output for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata power_up_wave.txt vdd valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
.endc
.end
