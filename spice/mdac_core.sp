* MDAC core
.subckt mdac_core INP INN SUMP SUMN OUTP OUTN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS

* P side capacitors, Cs and Cf of four 0.125 pF units each, drawn as one
* common-centroid array with a dummy ring; the top plate faces the summing node
XCSP1 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP2 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP1 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP2 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP3 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP4 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* input sampling, LVT gate of 1.9 kohm at 0.9 V at ss, 1.62 V, -40 C
XMNSP BSP PH1 INP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSP BSP PH1B INP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNFP BFP PH1 INP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPFP BFP PH1B INP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bottom-plate switch, opens first at PH1E, and its half-size dummy
XMBP SUMP PH1E VCMI_MDAC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP SUMP PH1EB SUMP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flip to the output in phi2
XMNOP BFP PH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPOP BFP PH2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reference selection
XMNPP BSP DP VREFP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPPP BSP DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNZP BSP DZ VCM VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPZP BSP DZB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNMP BSP DM VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPMP BSP DMB VREFN VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* N side capacitors
XCSN1 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN1 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN2 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN3 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN4 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* input sampling
XMNSN BSN PH1 INN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSN BSN PH1B INN VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNFN BFN PH1 INN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPFN BFN PH1B INN VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bottom-plate switch and its half-size dummy
XMBN SUMN PH1E VCMI_MDAC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN SUMN PH1EB SUMN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flip to the output in phi2
XMNON BFN PH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPON BFN PH2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reference selection
XMNPN BSN DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPPN BSN DPB VREFN VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNZN BSN DZ VCM VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPZN BSN DZB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNMN BSN DM VREFP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPMN BSN DMB VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends mdac_core
