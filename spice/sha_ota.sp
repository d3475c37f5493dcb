* SHA OTA
.subckt sha_ota INP INN OUTP OUTN CMFB CMGATE SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B VCM PH2 PH2B VDD VSS

* Every current device is a multiple of the unit that bias_gen replicates, resistor included.
* The loads, the tail and the sinks are degenerated, so their threshold mismatch reaches the
* input divided by 1 + gm R (about 1.8 for the loads and 4 for the sinks at 27 C).
* Each of them is cut at both ends. The drain switch keeps the channel formed, and the source
* switch leaves the source on its capacitor at the degenerated level, so the source does not
* step at restart and kick the gate line.

* tail, 8 units, 40 uA for slewing; 0.05 V degeneration; Vds margin 76 mV at ss_hot
XTAIL TAILD SHA_VBP TAILS VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XSWT TAIL SHA_EN2B TAILD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XSST TAILS SHA_EN2B TAILR VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XRT VDD TAILR VSS sky130_fd_pr__res_high_po w=5.73 l=22.56
XCST TAILS VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* input pair, 12 fingers a side, gm 296 uS a side at ss_hot
* The area sets the pair's share of the offset at 1.16 mV (1 sigma, differential).
* The pair sits in its own well tied to TAIL, which removes the body effect from the tail headroom.
XINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
XINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96

* CMFB sinks, 4 units a side (20 uA), released first; 0.15 V degeneration
* CMGATE is wired to CMFB in the parent; the two pins let a testbench break the common-mode loop.
XSWAP FOLDP SHA_EN1 SINKAP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XCMP SINKAP CMGATE SINKAPS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XSSAP SINKAPS SHA_EN1 SINKAPR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XRAP SINKAPR VSS VSS sky130_fd_pr__res_high_po w=5.73 l=133.77
XCSAP SINKAPS VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XSWAN FOLDN SHA_EN1 SINKAN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XCMN SINKAN CMGATE SINKANS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XSSAN SINKANS SHA_EN1 SINKANR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XRAN SINKANR VSS VSS sky130_fd_pr__res_high_po w=5.73 l=133.77
XCSAN SINKANS VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* sinks released with the tail, 4 units a side, half the tail current; 0.15 V degeneration
XSWBP FOLDP SHA_EN2 SINKBP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XSBP SINKBP SHA_VBN SINKBPS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XSSBP SINKBPS SHA_EN2 SINKBPR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XRBP SINKBPR VSS VSS sky130_fd_pr__res_high_po w=5.73 l=133.77
XCSBP SINKBPS VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XSWBN FOLDN SHA_EN2 SINKBN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XSBN SINKBN SHA_VBN SINKBNS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XSSBN SINKBNS SHA_EN2 SINKBNR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XRBN SINKBNR VSS VSS sky130_fd_pr__res_high_po w=5.73 l=133.77
XCSBN SINKBNS VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* NMOS cascodes, L=1 for gain; Vds margin 0.12 V at 0.6 V out, ss_hot
XNCP OUTP SHA_VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XNCN OUTN SHA_VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* loads, 4 units a side, 20 uA, released first; 0.05 V degeneration; Vds margin 60 mV at ss_hot
XLP LOADPD SHA_VBP LOADPS VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XSSLP LOADPS SHA_EN1B LOADPR VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XRLP VDD LOADPR VSS sky130_fd_pr__res_high_po w=5.73 l=46.38
XCSLP LOADPS VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XSWLP CASPS SHA_EN1B LOADPD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XLN LOADND SHA_VBP LOADNS VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XSSLN LOADNS SHA_EN1B LOADNR VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XRLN VDD LOADNR VSS sky130_fd_pr__res_high_po w=5.73 l=46.38
XCSLN LOADNS VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XSWLN CASNS SHA_EN1B LOADND VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* PMOS cascodes, L=1 for gain; Vds margin 54 mV at 1.2 V out, ss_hot
XPCP OUTP SHA_VBPC CASPS VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XPCN OUTN SHA_VBPC CASNS VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* The outputs stay at VCM and the CMFB node at SHA_VCMREF through phi2 and through the
* restart. They are released 2 to 3.5 ns after EN2 (REL), so the start-up transient of the
* tail and of the EN2 sinks is absorbed by the shorts and never stored on the CMFB capacitors.
* The devices switched by REL are sized for equal NMOS and PMOS channel charge, so their
* release leaves no common-mode step for the slow common-mode loop to remove.

* OUTP to VCM, on PH2 or from EN1 to REL
XHOPN OUTP PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOPP OUTP PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XROPN1 OUTP SHA_EN1 HOPN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XROPN2 HOPN RELB VCM VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XROPP1 OUTP SHA_EN1B HOPP VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XROPP2 HOPP REL VCM VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* OUTN to VCM, on PH2 or from EN1 to REL
XHONN OUTN PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHONP OUTN PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRONN1 OUTN SHA_EN1 HONN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRONN2 HONN RELB VCM VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRONP1 OUTN SHA_EN1B HONP VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRONP2 HONP REL VCM VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* CMFB to SHA_VCMREF, on PH2 or from EN1 to REL
* SHA_VCMREF supplies the channel charge of the CMFB sinks at EN1, which would otherwise
* be taken from the floating CMFB node.
XHCMN CMFB PH2 SHA_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHCMP CMFB PH2B SHA_VCMREF VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCMN1 CMFB SHA_EN1 HCMN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRCMN2 HCMN RELB SHA_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRCMP1 CMFB SHA_EN1B HCMP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRCMP2 HCMP REL SHA_VCMREF VDD sky130_fd_pr__pfet_01v8_lvt W=2.7 L=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98

* Delay EN2 for the releases
XDL1N RELB SHA_EN2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1P RELB SHA_EN2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL2N REL RELB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL2P REL RELB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Equalize the floating folding and cascode nodes while cut, so no trace of the last
* held value reaches the pair's gate charge when the next sample is taken.
* Equalize the folding nodes with a PMOS as well: they float up to the tail level while cut,
* where the NMOS is off at ss and -40 C.
XEQF FOLDP PH2 FOLDN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQFP FOLDP PH2B FOLDN VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Hold the folding nodes at SHA_VCMREF while cut, up to EN1. Left floating they rise to the
* tail level, and at 1.98 V the restarting sinks then kick SHA_VCMREF by 11 mV.
XEQVP FOLDP SHA_EN1B SHA_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQVN FOLDN SHA_EN1B SHA_VCMREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQC CASPS PH2B CASNS VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CMFB capacitors, 100 fF each
XCCP CMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCCN CMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends sha_ota
