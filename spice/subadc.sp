* Sub-ADC
.subckt subadc VHOLDP VHOLDN VREFP VREFN CKCMP RST_N CMP_HI CMP_LO VDD VSS

XLADDER VREFP VREFN VTH_HI VTH_LO VSS ladder

* upper threshold +Vref/4, lower -Vref/4 with the taps swapped
XHI VHOLDP VHOLDN VTH_HI VTH_LO CKCMP RST_N CMP_HI VDD VSS comparator
XLO VHOLDP VHOLDN VTH_LO VTH_HI CKCMP RST_N CMP_LO VDD VSS comparator

* wire estimate
Cw_VHOLDP VHOLDP VSS 4f
Cw_VHOLDN VHOLDN VSS 4f
Cw_VTH_HI VTH_HI VSS 4f
Cw_VTH_LO VTH_LO VSS 4f
Cw_CKCMP CKCMP VSS 5f

.ends subadc
