* Threshold ladder
.subckt ladder VREFP VREFN VTH_HI VTH_LO VSS

* eight equal units of 11.4 kohm, 6.6 uA from 0.6 V
XR1 VREFP N1 VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR3 N2 VTH_HI VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR4 VTH_HI N4 VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR5 N4 VTH_LO VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR6 VTH_LO N6 VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=0.69 l=23
XR8 N7 VREFN VSS sky130_fd_pr__res_high_po w=0.69 l=23

* tap decoupling, 1 pF each
* Each comparator clock edge kicks about 5 fC onto a tap. The caps hold that dip to a few
* mV, close to what the SHA load gives the held value, so both input pairs keep one common mode.
XC1 VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2 VTH_LO VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends ladder
