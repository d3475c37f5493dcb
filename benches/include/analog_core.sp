* Analog core bench fixture
.include $ROOT/benches/include/cells.sp

* supply and bias
Vdd vdd 0 {vdd}
Vbsup bsup 0 {vdd}
Ibias bsup ibias 10u

* references through 50 ohm with 2 nF of decoupling
Vrefp refp_src 0 1.2
Rrefp refp_src vrefp 50
Crefp vrefp 0 2n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 2n
Vrefn refn_src 0 0.6
Rrefn refn_src vrefn 50
Crefn vrefn 0 2n

* 2 MHz clock with 1 ns edges, phi1 first; reset released
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclk clk_src clk 200
Vrst rst_n 0 {vdd}

* input through 100 ohm on each side, input select through 200 ohm
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100
Rsel sel_src sel_in 200

XA vinp vinn vrefp vcm vrefn ibias clk rst_n sel_in cmp_hi cmp_lo vdd 0 seicycle_analog
