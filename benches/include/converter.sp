* Whole-converter bench fixture
.include $ROOT/spice/seicycle.sp
.include $ROOT/spice/seicycle_analog.sp
.include $ROOT/spice/sha.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/subadc.sp

* logic, Verilator build; 300 ps clock-to-output
.model seicycle_logic d_cosim simulation="$ROOT/build/rtl/seicycle_cosim.so" delay=300p

* supply, references and bias
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2
Rrefp refp_src vrefp 50
Crefp vrefp 0 2n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 2n
Vrefn refn_src 0 0.6
Rrefn refn_src vrefn 50
Crefn vrefn 0 2n
Vbsup bsup 0 {vdd}
Ibias bsup ibias 10u

* 2 MHz clock and reset through 200 ohm, 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclk clk_src clk 200
Vrst rst_src 0 PWL(0 0 1.1u 0 1.101u {vdd})
Rrst rst_src rst_n 200

* KLU solves this size of matrix about a fifth faster than the default solver
.options klu

* input through 100 ohm on each side
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

XDUT vinp vinn vrefp vcm vrefn ibias clk rst_n valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 seicycle

* output loads, 20 fF each
Cvalid valid 0 20f
C9 code9 0 20f
C8 code8 0 20f
C7 code7 0 20f
C6 code6 0 20f
C5 code5 0 20f
C4 code4 0 20f
C3 code3 0 20f
C2 code2 0 20f
C1 code1 0 20f
C0 code0 0 20f
