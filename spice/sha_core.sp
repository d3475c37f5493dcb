* SHA core
.subckt sha_core VINP VINN RESP RESN SEL_IN SUMP SUMN OUTP OUTN VCMI_SHA PH1 PH1B PH2 PH2E VDD VSS

* input select
XSELN SELB SEL_IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP SELB SEL_IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VIN sampling enable, PH2 and SEL_IN
XVNA VOFF PH2 VNAND VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVNB VNAND SEL_IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVPA VOFF PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVPB VOFF SEL_IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVIN VON VOFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVIP VON VOFF VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* residue sampling enable, PH2 and not SEL_IN
XRNA ROFF PH2 RNAND VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNB RNAND SELB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPA ROFF PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPB ROFF SELB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRIN RON ROFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRIP RON ROFF VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bootstrapped VINP switch, about 100 Ohm
* Its gate rides on a 0.3 pF capacitor charged to VDD, so Ron stays flat over the input swing
* and the sampled sine keeps its linearity at ss, where an LVT gate is nearly off at 0.9 V.
XBPS AP GP VINP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBPB BNP GP VINP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC BNP VOFF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPU VDD GP BPP BPP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPG GP XP BPP BPP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPX XP VON BNP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPY XP VON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPK GP VDD GMP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPD GMP VOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPCB BPP BNP sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* bootstrapped VINN switch
XBNS AN GN VINN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBNB BNN GN VINN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC BNN VOFF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNU VDD GN BPN BPN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNG GN XN BPN BPN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNX XN VON BNN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNY XN VON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNK GN VDD GMN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBND GMN VOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNCB BPN BNN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* residue switches, about 4 kOhm at 0.9 V at ss; the residue is settled when it is sampled
XRSPN AP RON RESP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRSPP AP ROFF RESP VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRSNN AN RON RESN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRSNP AN ROFF RESN VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sampling capacitors, 1 pF, top plate on the summing node
XCSP SUMP AP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN SUMN AN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bottom-plate switches to VCMI_SHA, opened first by PH2E; NMOS since VCMI_SHA is 0.29 to 0.9 V
XBTP SUMP PH2E VCMI_SHA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBTN SUMN PH2E VCMI_SHA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flip-around switches, about 4 kOhm at 0.9 V at ss; with the summing node in series
* their pole sits near 300 MHz, ten times the loop crossover
XFPN AP PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFPP AP PH1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XFNN AN PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFNP AN PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends sha_core
