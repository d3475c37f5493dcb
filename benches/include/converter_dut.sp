* Whole converter under test
.include $ROOT/spice/seicycle.sp
.include $ROOT/spice/seicycle_analog.sp
.include $ROOT/spice/seicycle_loop.sp
.include $ROOT/spice/sha.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/subadc.sp

* logic, Verilator build; 300 ps clock-to-output
.model seicycle_logic d_cosim simulation="$ROOT/build/rtl/seicycle_cosim.so" delay=300p

* references through 50 ohm with 2 nF of decoupling
Rrefp refp_src vrefp 50
Crefp vrefp 0 2n
Rvcm vcm_src vcm 50
Cvcm vcm 0 2n
Rrefn refn_src vrefn 50
Crefn vrefn 0 2n

* clock and reset through 200 ohm, input through 100 ohm on each side
Rclk clk_src clk 200
Rrst rst_src rst_n 200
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
