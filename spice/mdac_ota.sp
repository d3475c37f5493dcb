* MDAC OTA
.subckt mdac_ota INP INN OUTP OUTN CMS CMG MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP
+ MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B MDAC_HOLD1 MDAC_HOLD1B MDAC_HOLD2 MDAC_HOLD2B VCM VDD VSS

* input tail, six 5 uA units; the cascode sets the units at the Vsd of their
* reference, which the short L=0.5 units need to match
XMT1 TAILC MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
XMTC TAIL MDAC_VBPC TAILC VDD sky130_fd_pr__pfet_01v8_lvt W=84 L=0.7 ad=24.36 as=24.36 pd=168.58 ps=168.58

* Input pair, 15 uA each, ten 12/1 fingers, sized for offset: 1 mV threshold
* sigma per device against 2.8 mV at 30/0.5. Beyond this the gate capacitance
* lowers the feedback factor about as fast as the area lowers the offset.
XM1 PDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=10 ad=34.8 as=34.8 pd=245.8 ps=245.8
XM2 PDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=10 ad=34.8 as=34.8 pd=245.8 ps=245.8

* The tail is never cut. While the OTA is cut its current is steered into a
* dummy diode near the fold level, so the common source and the pair keep
* their operating point and the fold nodes see no charge step at EN2.
XMSP PDP MDAC_EN2 FP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN PDN MDAC_EN2 FN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUP PDP MDAC_EN2B DUMP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUN PDN MDAC_EN2B DUMP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUD DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* fold sinks returning the tail share, three 5 uA units, cut at EN2; L=1 keeps
* the gate line light, Vds 0.28 V against Vdsat 0.15 V at ss_hot
XMFS1 FP MDAC_EN2 SFP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF1 SFP MDAC_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMFS2 FN MDAC_EN2 SFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF4 SFN MDAC_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74

* fold sinks matching the top sources, two units, cut at EN1
XMLS1 FP MDAC_EN1 SLP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 SLP MDAC_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMLS2 FN MDAC_EN1 SLN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 SLN MDAC_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* NMOS cascodes, 10 uA
XMNC1 X1P MDAC_VBNC FP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 X1N MDAC_VBNC FN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top sources under common-mode control, two 5 uA units, cut at EN1; L=1 and
* the cascode give the first stage its gain
XMP1 TOPP CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPS1 TOPSP MDAC_EN1B TOPP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC1 X1P MDAC_VBPC TOPSP VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMP3 TOPN CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPS2 TOPSN MDAC_EN1B TOPN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 X1N MDAC_VBPC TOPSN VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58

* first-stage clamps to the replica of the output-stage gate bias, open at HOLD2
XMCLP X1P MDAC_HOLD2B MDAC_VCLAMP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLN X1N MDAC_HOLD2B MDAC_VCLAMP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, seven units a side, 44 uA at tt, cut at EN2; gm 0.5 mS at
* ss_hot puts the second pole above 2.9 beta GBW with the 1.7 pF load
XMOLP1 OLP MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.5 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XMOLSP OUTP MDAC_EN2B OLP VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMOP1 OUTP X1P OSP VSS sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XMOSP OSP MDAC_EN2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOLN1 OLN MDAC_VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.5 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XMOLSN OUTN MDAC_EN2B OLN VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMON1 OUTN X1N OSN VSS sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XMOSN OSN MDAC_EN2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation, 1.1 pF for GBW near 20 MHz at ss_hot; the 3.3 kohm nulling
* resistor puts the zero in the left half-plane
XRZP X1P ZP VSS sky130_fd_pr__res_high_po w=0.69 l=5.9
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
XRZN X1N ZN VSS sky130_fd_pr__res_high_po w=0.69 l=5.9
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4

* Outputs reset to VCM until the output stage starts, so the first-stage
* release cannot kick the floating outputs before the sense node lets go.
* Sized to hold the outputs against the SHA sampling kick at the start of phi2
* at ss, 1.62 V, -40 C.
XMRN1 OUTP MDAC_HOLD2B VCM VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRP1 OUTP MDAC_HOLD2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN2 OUTN MDAC_HOLD2B VCM VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRP2 OUTN MDAC_HOLD2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Common-mode sense, discharged until HOLD2. It is released with the
* outputs, after the error amplifier has started, so the step of the error tail
* does not couple into the floating sense node. The 0.3 pF sense caps keep the
* release charge of the reset switch to a few mV of output common mode.
XCMP CMS OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCMN CMS OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMHN CMS MDAC_HOLD2B VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHP CMS MDAC_HOLD2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The NMOS half of the sense reset opens last and leaves the sense node 2 to
* 9 mV low, which the loop then has to remove from the output common mode. This
* LVT dummy, gate on HOLD2 and channel on the sense node, puts most of that charge
* back, and its channel charge follows that of the switch over corners.
XCKS CMS MDAC_HOLD2 CMS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* common-mode error amplifier against VCM, 10 uA tail cut at EN1
XMET1 ETAILD MDAC_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMETS ETAIL MDAC_EN1 ETAILD VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME1 CTRL CMG ETAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XME2 EDUM VCM ETAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded diode loads, each a half of one side's top sources
XMD1 ED1 CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDS1 ED1S MDAC_EN1B ED1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC1 CTRL MDAC_VBPC ED1S VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMD2 ED2 EDUM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDS2 ED2S MDAC_EN1B ED2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC2 EDUM MDAC_VBPC ED2S VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Charge compensation on the bias lines. A released current source takes gate
* charge as its drain leaves the rail, which kicks the shared line and slows the
* restart. These MOS capacitors, gate on the line and channel on an enable, put
* back the opposite charge, and their channel charge follows the overdrive of
* the sources that they compensate.
XCK1 MDAC_EN1B MDAC_VBN MDAC_EN1B VSS sky130_fd_pr__nfet_01v8 W=2 L=2.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK2 MDAC_EN2B MDAC_VBN MDAC_EN2B VSS sky130_fd_pr__nfet_01v8 W=2 L=3.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK3 MDAC_EN2 MDAC_VBP MDAC_EN2 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Control node and its twin held at MDAC_VCMREF until HOLD1, through LVT
* transmission gates: a lone PMOS is nearly off at 0.83 V at ss, -40 C.
XMH1 CTRL MDAC_HOLD1 MDAC_VCMREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 CTRL MDAC_HOLD1B MDAC_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 EDUM MDAC_HOLD1 MDAC_VCMREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN2 EDUM MDAC_HOLD1B MDAC_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_ota
