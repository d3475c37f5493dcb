* A core netlist whose outputs carry other names
.subckt mdac_core SUMP SUMN RESP RESN VSS
C1 SUMP RESP 0.1f
C2 SUMN RESN 0.1f
.ends mdac_core
