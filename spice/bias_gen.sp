* Bias generator
.subckt bias_gen IBIAS PH1 PH2
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VSS

* input diode, 10 uA; sections mirror its gate (node IBIAS) with L=2
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sha section begin

* Each line is set by one unit of the OTA device it biases, at one unit current
* (5 uA from a W=2 L=2 mirror of IBIAS), with the unit's own share of the OTA's
* degeneration resistor and switches, so the OTA copies are exact multiples.
* The always-on switches stand in for the OTA's series switches.

* SHA_VBP: two load units with switches and cascode, diode taken at the cascode drain
* Two units make the line stiff enough to shed the restart kick within a few ns.
XSHA_N1 SHA_VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSHA_R1 VDD SHA_P1R VSS sky130_fd_pr__res_high_po w=2.85 l=46.11
XSHA_P1Q SHA_P1Q VSS SHA_P1R VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XSHA_P1 SHA_P1D SHA_VBP SHA_P1Q VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XSHA_P1S SHA_P1S VSS SHA_P1D VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XSHA_P1C SHA_VBP SHA_VBPC SHA_P1S VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16

* SHA_VBPF: SHA_VBP through a 1 us low-pass, for the replica sources below
* The restart kicks on SHA_VBP average out here instead of moving the other lines within
* the hold phase.
XSHA_RF SHA_VBP SHA_VBPF VSS sky130_fd_pr__res_high_po w=0.35 l=250
XSHA_CF1 SHA_VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CF2 SHA_VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CF3 SHA_VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CF4 SHA_VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SHA_VBPC: cascode unit under a 0.25 V resistor drop, the load Vds plus its degeneration
* and switches
XSHA_N2 SHA_VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHA_R2 VDD SHA_P2S VSS sky130_fd_pr__res_high_po w=0.35 l=52
XSHA_P2C SHA_VBPC SHA_VBPC SHA_P2S VDD sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 4 pF against the cascode kicks at restart
XSHA_CBPC1 SHA_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CBPC2 SHA_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CBPC3 SHA_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CBPC4 SHA_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SHA_VBNC: NMOS cascode unit over a 0.35 V resistor drop, which places the folding nodes
XSHA_R3P VDD SHA_P3R VSS sky130_fd_pr__res_high_po w=1.41 l=45.58
XSHA_P3Q SHA_P3Q VSS SHA_P3R VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSHA_P3 SHA_P3D SHA_VBPF SHA_P3Q VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSHA_P3S SHA_P3S VSS SHA_P3D VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSHA_P3C SHA_VBNC SHA_VBPC SHA_P3S VDD sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSHA_N3C SHA_VBNC SHA_VBNC SHA_N3S VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSHA_R3 SHA_N3S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=69
* 4 pF against the cascode kicks at restart
XSHA_CBNC1 SHA_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CBNC2 SHA_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CBNC3 SHA_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSHA_CBNC4 SHA_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SHA_VBN: two sink units with switches and cascode, diode taken at the cascode drain
XSHA_R4P VDD SHA_P4R VSS sky130_fd_pr__res_high_po w=2.85 l=46.11
XSHA_P4Q SHA_P4Q VSS SHA_P4R VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XSHA_P4 SHA_P4D SHA_VBPF SHA_P4Q VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XSHA_P4S SHA_P4S VSS SHA_P4D VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XSHA_P4C SHA_VBN SHA_VBPC SHA_P4S VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XSHA_N4C SHA_VBN SHA_VBNC SHA_N4S VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XSHA_N4S SHA_N4S VDD SHA_N4D VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSHA_N4 SHA_N4D SHA_VBN SHA_N4Q VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSHA_N4Q SHA_N4Q VDD SHA_N4R VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSHA_R4N SHA_N4R VSS VSS sky130_fd_pr__res_high_po w=2.85 l=133.05

* SHA_VCMREF: one sink unit, the level the CMFB node holds while the OTA is cut
XSHA_R5P VDD SHA_P5R VSS sky130_fd_pr__res_high_po w=1.41 l=45.58
XSHA_P5Q SHA_P5Q VSS SHA_P5R VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSHA_P5 SHA_P5D SHA_VBPF SHA_P5Q VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSHA_P5S SHA_P5S VSS SHA_P5D VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSHA_P5C SHA_VCMREF SHA_VBPC SHA_P5S VDD sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSHA_N5C SHA_VCMREF SHA_VBNC SHA_N5S VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSHA_N5S SHA_N5S VDD SHA_N5D VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHA_N5 SHA_N5D SHA_VCMREF SHA_N5Q VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSHA_N5Q SHA_N5Q VDD SHA_N5R VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHA_R5N SHA_N5R VSS VSS sky130_fd_pr__res_high_po w=1.41 l=131.61
* 1 pF, since it supplies the channel charge of the CMFB sinks at restart
XSHA_CREF SHA_VCMREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* VCMI_SHA: three input pair fingers at the pair's current density, in their own well,
* under a resistor drop of 0.30 V, so the tail runs at the Vds of the loads that SHA_VBP replicates
* The drop is 50 mV above the loads' 0.25 V because the summing nodes hold about 50 mV above
* VCMI_SHA, which left the tail in triode at R low and 1.62 V.
XSHA_N6 VCMI_SHA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHA_R6 VDD SHA_P6S VSS sky130_fd_pr__res_high_po w=0.35 l=64
XSHA_P6 VCMI_SHA VCMI_SHA SHA_P6S SHA_P6S sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* 1 pF against the bottom-plate switch kicks
XSHA_CCMI VCMI_SHA VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* EN1: PH1 delayed by a unit-current charge of SHA_D1; the cut follows PH1 at once
* The current source sits next to the node so no charge waits above it.
XSHA_I1N SHA_A1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHA_I1P SHA_A1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHA_D1U SHA_D1S SHA_A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHA_RD1 SHA_D1S SHA_D1R VSS sky130_fd_pr__res_high_po w=1.41 l=45.58
XSHA_D1P SHA_D1 SHA_VBP SHA_D1R VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSHA_D1D SHA_D1 SHA_A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHA_B1N SHA_EN1B SHA_D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHA_B1P SHA_EN1B SHA_D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHA_E1N SHA_EN1 SHA_EN1B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHA_E1P SHA_EN1 SHA_EN1B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EN2: EN1 delayed the same way into a 10 fF load, so EN2 always follows EN1
XSHA_I2N SHA_A2 SHA_EN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHA_I2P SHA_A2 SHA_EN1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHA_D2U SHA_D2S SHA_A2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHA_RD2 SHA_D2S SHA_D2R VSS sky130_fd_pr__res_high_po w=1.41 l=45.58
XSHA_D2P SHA_D2 SHA_VBP SHA_D2R VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSHA_D2D SHA_D2 SHA_A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHA_CD2 SHA_D2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSHA_B2N SHA_EN2B SHA_D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHA_B2P SHA_EN2B SHA_D2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHA_E2N SHA_EN2 SHA_EN2B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHA_E2P SHA_EN2 SHA_EN2B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sha section end

* mdac section begin
* PMOS gate line, 5 uA; the cascode sets the mirror Vsd to that of the top sources
XMDAC_B1 MDAC_VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_B2 MDAC_PREF MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_B3 MDAC_VBP MDAC_VBPC MDAC_PREF VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58

* fold sink gate line, 5 uA; the cascode sets the mirror Vds to that of the fold
XMDAC_B4 MDAC_B4D MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_B5 MDAC_VBN MDAC_VBPC MDAC_B4D VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMDAC_B6 MDAC_VBN MDAC_VBNC MDAC_NREF VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDAC_B7 MDAC_NREF MDAC_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate, fold headroom from 2.5 uA in 112 kohm
XMDAC_B8 MDAC_VBNC MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_B9 MDAC_VBNC MDAC_VBNC MDAC_NCS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMDAC_R1 MDAC_NCS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=115
* bypass, so the line recovers through the diode alone after a restart kick
XMDAC_C3 MDAC_NCS VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* 4 pF on the line itself, since a kick stored on the bypass drains through the
* resistor in about 50 ns; four 1 pF units
XMDAC_C8A MDAC_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_C8B MDAC_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_C8C MDAC_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_C8D MDAC_VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PMOS cascode gate, 0.3 V of source headroom from 5 uA in 60 kohm
XMDAC_R2 VDD MDAC_PCS VSS sky130_fd_pr__res_high_po w=0.35 l=59.3
* bypass, so the line recovers through the diode alone after a restart kick
XMDAC_C4 MDAC_PCS VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMDAC_B10 MDAC_VBPC MDAC_VBPC MDAC_PCS VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 4 pF on the line, for the same reason as on MDAC_VBNC
XMDAC_C9A MDAC_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_C9B MDAC_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_C9C MDAC_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_C9D MDAC_VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMDAC_B11 MDAC_VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode control hold, a replica of the balanced cascoded diode load, 5 uA
XMDAC_B12 MDAC_B12D MDAC_VCMREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDAC_B13 MDAC_B13D VSS MDAC_B12D VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_B14 MDAC_VCMREF MDAC_VBPC MDAC_B13D VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMDAC_B15 MDAC_VCMREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp level, one output-stage unit with its share of the switch, 5 uA
* The driver replica is 12 % wider than a driver unit. The drivers run at the
* output common mode and the loads at a smaller Vsd than this diode sees, which
* left the clamp 7 to 13 mV above the settled first-stage output.
XMDAC_B16 MDAC_VCLAMP MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_B17 MDAC_VCLAMP MDAC_VCLAMP MDAC_CLS VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMDAC_B18 MDAC_CLS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC_C6 MDAC_VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input common mode, 0.45 to 0.62 V over corners: a replica input device at the
* pair's current density on a small PMOS diode, 2.5 uA
XMDAC_B19 MDAC_SREP MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_B20 VCMI_MDAC VCMI_MDAC MDAC_SREP MDAC_SREP sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDAC_B21 VCMI_MDAC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDAC_B22 VSS VSS MDAC_SREP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDAC_C7 VCMI_MDAC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* EN1, PH2 rising delayed by a 5 uA current-starved inverter
XMDAC_D1 MDAC_D1 PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC_D2 MDAC_D1 PH2 MDAC_D1S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC_D3 MDAC_D1S IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_D4 MDAC_EN1 MDAC_D1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_D5 MDAC_EN1 MDAC_D1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_D6 MDAC_EN1B MDAC_EN1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_D7 MDAC_EN1B MDAC_EN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EN2, EN1 rising delayed the same way
XMDAC_D8 MDAC_D2 MDAC_EN1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC_D9 MDAC_D2 MDAC_EN1 MDAC_D2S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC_D10 MDAC_D2S IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_D11 MDAC_EN2 MDAC_D2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_D12 MDAC_EN2 MDAC_D2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC_D13 MDAC_EN2B MDAC_EN2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC_D14 MDAC_EN2B MDAC_EN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mdac section end
.ends bias_gen
