* seicycle
* The logic runs in the d_cosim model seicycle_logic, which the deck defines with the
* path of its Verilator build. Each logic output reaches the analog through a kit buffer.
.subckt seicycle VINP VINN VREFP VCM VREFN IBIAS CLK RST_N VALID
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

XANALOG VINP VINN VREFP VCM VREFN IBIAS CLK RST_N SEL_IN CMP_HI CMP_LO VDD VSS seicycle_analog

* logic inputs, thresholds at 40 and 60 % of the supply
AIN [CLK RST_N CMP_HI CMP_LO] [D_CLK D_RST_N D_CMP_HI D_CMP_LO] seicycle_sense
.model seicycle_sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* sequencer and digit correction
ALOGIC [D_CLK D_RST_N D_CMP_HI D_CMP_LO]
+ [D_SEL_IN D_VALID D_CODE9 D_CODE8 D_CODE7 D_CODE6 D_CODE5 D_CODE4 D_CODE3 D_CODE2 D_CODE1 D_CODE0]
+ null seicycle_logic

* logic outputs, a kit buffer each
AOUT [D_SEL_IN D_VALID D_CODE9 D_CODE8 D_CODE7 D_CODE6 D_CODE5 D_CODE4 D_CODE3 D_CODE2 D_CODE1 D_CODE0]
+ [Q_SEL_IN Q_VALID Q_CODE9 Q_CODE8 Q_CODE7 Q_CODE6 Q_CODE5 Q_CODE4 Q_CODE3 Q_CODE2 Q_CODE1 Q_CODE0] seicycle_drive
.model seicycle_drive dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

XBSEL Q_SEL_IN VSS VSS VDD VDD SEL_IN sky130_fd_sc_hd__buf_2
XBVALID Q_VALID VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
XB9 Q_CODE9 VSS VSS VDD VDD CODE9 sky130_fd_sc_hd__buf_2
XB8 Q_CODE8 VSS VSS VDD VDD CODE8 sky130_fd_sc_hd__buf_2
XB7 Q_CODE7 VSS VSS VDD VDD CODE7 sky130_fd_sc_hd__buf_2
XB6 Q_CODE6 VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_2
XB5 Q_CODE5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
XB4 Q_CODE4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XB3 Q_CODE3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XB2 Q_CODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XB1 Q_CODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XB0 Q_CODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2

.ends seicycle
