* Extracted core with known couplings: SUMP to OUTP 0.15 fF in two pieces, SUMN to OUTN 0.02 fF
.subckt mdac_core INP INN SUMP SUMN OUTP OUTN
+ VDD VSS
X0 SUMP bsp sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X1 bsp PH1 INP VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
Cw0 SUMP OUTP 1e-16
Cw1 OUTP SUMP 0.05f
Cw2 SUMN OUTN__2 0.02fF
Cw3 SUMP VSS 14.4f
Cw4 OUTP OUTN 2.5e-17
Cw5 SUMN bsn 2.5e-14
.ends mdac_core

* the parent's own wire estimate on the same net names must not count
.subckt mdac SUMP SUMN OUTP OUTN VSS
Cw_SUMP SUMP OUTP 6f
.ends mdac
