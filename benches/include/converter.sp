* Whole-converter bench fixture
.include $ROOT/benches/include/converter_dut.sp

* supply, references and bias
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2
Vvcm vcm_src 0 0.9
Vrefn refn_src 0 0.6
Vbsup bsup 0 {vdd}
Ibias bsup ibias 10u

* 2 MHz clock with 1 ns edges, reset released at 1.1 us
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Vrst rst_src 0 PWL(0 0 1.1u 0 1.101u {vdd})

* KLU solves this size of matrix about a fifth faster than the default solver
.options klu
