* SHA OTA
.subckt sha_ota INP INN OUTP OUTN CMFB CMGATE SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B VCM PH2 PH2B VDD VSS

* Every current device is a multiple of the unit that bias_gen replicates. The switched
* sources are short (L=0.5) so their gate lines recover from the restart kick within a few
* ns, and each series switch sits at a source's drain, which keeps its channel formed while
* cut. The cascodes are long for gain; their lines are decoupled in bias_gen.

* tail, 8 units, 40 uA for slewing; Vds margin 80 mV at ss_hot
XTAIL TAILD SHA_VBP VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XSWT TAIL SHA_EN2B TAILD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* input pair, 4 units a side, gm 270 uS a side at ss_hot
* The pair sits in its own well tied to TAIL, which removes the body effect from the tail headroom.
XINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* sinks released first, 4 units a side (20 uA) on the CMFB node
* CMGATE is wired to CMFB in the parent; the two pins let a testbench break the common-mode loop.
XSWAP FOLDP SHA_EN1 SINKAP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XSWAN FOLDN SHA_EN1 SINKAN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XCMP SINKAP CMGATE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XCMN SINKAN CMGATE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* sinks released with the tail, 4 units a side, half the tail current
XSWBP FOLDP SHA_EN2 SINKBP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XSWBN FOLDN SHA_EN2 SINKBN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XSBP SINKBP SHA_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XSBN SINKBN SHA_VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* NMOS cascodes, L=1 for gain; Vds margin 0.17 V at 0.6 V out, ss_hot
XNCP OUTP SHA_VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XNCN OUTN SHA_VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* loads, 4 units a side, 20 uA, released first; Vds margin 80 mV at ss_hot
XLP LOADPD SHA_VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XLN LOADND SHA_VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XSWLP CASPS SHA_EN1B LOADPD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XSWLN CASNS SHA_EN1B LOADND VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
* PMOS cascodes, L=1 for gain; Vds margin 0.11 V at 1.2 V out, ss_hot
XPCP OUTP SHA_VBPC CASPS VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XPCN OUTN SHA_VBPC CASNS VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* The outputs stay at VCM and the CMFB node at SHA_VCMREF through phi2 and through the
* restart until EN2. SHA_VCMREF then supplies the channel charge of the CMFB sinks, which
* would otherwise be taken from the floating CMFB node.
* OUTP to VCM, on PH2 or between EN1 and EN2
XHOPN OUTP PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOPP OUTP PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XROPN1 OUTP SHA_EN1 HOPN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROPN2 HOPN SHA_EN2B VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROPP1 OUTP SHA_EN1B HOPP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XROPP2 HOPP SHA_EN2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OUTN to VCM, on PH2 or between EN1 and EN2
XHONN OUTN PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHONP OUTN PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRONN1 OUTN SHA_EN1 HONN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRONN2 HONN SHA_EN2B VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRONP1 OUTN SHA_EN1B HONP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRONP2 HONP SHA_EN2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CMFB to SHA_VCMREF, on PH2 or between EN1 and EN2
XHCMN CMFB PH2 SHA_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHCMP CMFB PH2B SHA_VCMREF VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCMN1 CMFB SHA_EN1 HCMN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCMN2 HCMN SHA_EN2B SHA_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCMP1 CMFB SHA_EN1B HCMP VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCMP2 HCMP SHA_EN2 SHA_VCMREF VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Equalize the floating folding and cascode nodes while cut, so no trace of the last
* held value reaches the pair's gate charge when the next sample is taken.
XEQF FOLDP PH2 FOLDN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQC CASPS PH2B CASNS VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CMFB capacitors, 100 fF each
XCCP CMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCCN CMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends sha_ota
