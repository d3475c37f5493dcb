* Unequal couplings, the larger from SUMP to OUTN
.subckt mdac_core SUMP SUMN OUTP OUTN VSS
C1 SUMP OUTN 0.31f
C2 SUMN OUTP 0.12f
.ends mdac_core
