* A capacitor line whose value is cut off
.subckt mdac_core SUMP SUMN OUTP OUTN VSS
C1 SUMP OUTP 0.1f
C2 SUMN OUTN 1.2e-1x
.ends mdac_core
