* Unequal couplings, the larger from SUMN to OUTP
.subckt mdac_core SUMP SUMN OUTP OUTN VSS
C1 SUMP OUTN 0.12f
C2 SUMN OUTP 0.31f
.ends mdac_core
