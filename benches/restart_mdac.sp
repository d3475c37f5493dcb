MDAC OTA bias restart time
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/sha.sp

* supplies and bias current
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 10u

* references, 50 ohm with external decoupling
VREFPS VREFPS 0 1.2
RREFP VREFPS VREFP 50
CREFP VREFP 0 10n
VCMS VCMS 0 0.9
RCM VCMS VCM 50
CCM VCM 0 10n
VREFNS VREFNS 0 0.6
RREFN VREFNS VREFN 50
CREFN VREFN 0 10n

* 2 MHz clock through 200 ohm, starting in phi1 so the summing nodes start at
* VCMI_MDAC; cycle k samples from 100 + 500k ns and amplifies 250 ns later
VCLK CLKS 0 PULSE({vdd} 0 350n 0.5n 0.5n 249.5n 500n)
RCLK CLKS CLK 200
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP VDD VSS clockgen
CCKCMP CKCMP 0 20f

* held value from an SHA-like source, 1 kohm on each side, steady in phi1
VINP INPS 0 PWL(0n 0.9000 450n 0.9000 470n 0.9000 950n 0.9000 970n 0.9000)
RINP INPS VHOLDP 1k
VINN INNS 0 PWL(0n 0.9000 450n 0.9000 470n 0.9000 950n 0.9000 970n 0.9000)
RINN INNS VHOLDN 1k

* comparator decisions, 2.5 ns after CLK falls; d = CMP_HI + CMP_LO - 1
VHI HIS 0 PWL(0n 0)
RHI HIS CMP_HI 300
VLO LOS 0 PWL(0n {vdd})
RLO LOS CMP_LO 300
XDEC CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDD VSS dac_decode

XBIAS IBIAS PH1 PH2
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VSS bias_gen

XMDAC VHOLDP VHOLDN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VDD VSS mdac

* SHA sampling the residue in phi2, its held output on comparator-sized loads
VSEL SELS 0 0
RSEL SELS SEL_IN 300
RSIP VCM SHIP 300
RSIN VCM SHIN 300
XSHA SHIP SHIN RESP RESN SEL_IN SHOP SHON VCM VCMI_SHA
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ PH1 PH1B PH2 PH2B PH2E PH2EB VDD VDD VSS sha
CSHOP SHOP 0 50f
CSHON SHON 0 50f

.save v(VHOLDP) v(VHOLDN) v(RESP) v(RESN) v(VREFP) v(VREFN) v(PH2) v(PH1E) v(PH2E)
.save @m.xmdac.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmdac.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmdac.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmdac.xota.xmf1.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xmf4.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xml1.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xml3.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xmolp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmdac.xota.xmoln1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmdac.xota.xmop1.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xmon1.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xmet1.msky130_fd_pr__nfet_01v8[id] @m.xmdac.xota.xmd1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmdac.xota.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set noaskquit
tran 0.1n 1620n

* restart of cycle 2: each branch, one unit of its repeated devices
meas tran tp when v(ph2)=0.9 rise=1 td=1345n
let tend = tp + 235e-9
let time_ns = 0
let i_tail = abs(@m.xmdac.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_tail find i_tail at=tend
let dev_tail = abs(i_tail/f_tail - 1)
meas tran t_tail when dev_tail=0.01 cross=last from=tp to=tend
let s_tail = (t_tail - tp)*1e9
echo "branch tail: final $&f_tail A, within 1 % after $&s_tail ns"
let time_ns = max(time_ns, s_tail)
let i_top_p = abs(@m.xmdac.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_top_p find i_top_p at=tend
let dev_top_p = abs(i_top_p/f_top_p - 1)
meas tran t_top_p when dev_top_p=0.01 cross=last from=tp to=tend
let s_top_p = (t_top_p - tp)*1e9
echo "branch top_p: final $&f_top_p A, within 1 % after $&s_top_p ns"
let time_ns = max(time_ns, s_top_p)
let i_top_n = abs(@m.xmdac.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_top_n find i_top_n at=tend
let dev_top_n = abs(i_top_n/f_top_n - 1)
meas tran t_top_n when dev_top_n=0.01 cross=last from=tp to=tend
let s_top_n = (t_top_n - tp)*1e9
echo "branch top_n: final $&f_top_n A, within 1 % after $&s_top_n ns"
let time_ns = max(time_ns, s_top_n)
let i_tail_sink_p = abs(@m.xmdac.xota.xmf1.msky130_fd_pr__nfet_01v8[id])
meas tran f_tail_sink_p find i_tail_sink_p at=tend
let dev_tail_sink_p = abs(i_tail_sink_p/f_tail_sink_p - 1)
meas tran t_tail_sink_p when dev_tail_sink_p=0.01 cross=last from=tp to=tend
let s_tail_sink_p = (t_tail_sink_p - tp)*1e9
echo "branch tail_sink_p: final $&f_tail_sink_p A, within 1 % after $&s_tail_sink_p ns"
let time_ns = max(time_ns, s_tail_sink_p)
let i_tail_sink_n = abs(@m.xmdac.xota.xmf4.msky130_fd_pr__nfet_01v8[id])
meas tran f_tail_sink_n find i_tail_sink_n at=tend
let dev_tail_sink_n = abs(i_tail_sink_n/f_tail_sink_n - 1)
meas tran t_tail_sink_n when dev_tail_sink_n=0.01 cross=last from=tp to=tend
let s_tail_sink_n = (t_tail_sink_n - tp)*1e9
echo "branch tail_sink_n: final $&f_tail_sink_n A, within 1 % after $&s_tail_sink_n ns"
let time_ns = max(time_ns, s_tail_sink_n)
let i_load_sink_p = abs(@m.xmdac.xota.xml1.msky130_fd_pr__nfet_01v8[id])
meas tran f_load_sink_p find i_load_sink_p at=tend
let dev_load_sink_p = abs(i_load_sink_p/f_load_sink_p - 1)
meas tran t_load_sink_p when dev_load_sink_p=0.01 cross=last from=tp to=tend
let s_load_sink_p = (t_load_sink_p - tp)*1e9
echo "branch load_sink_p: final $&f_load_sink_p A, within 1 % after $&s_load_sink_p ns"
let time_ns = max(time_ns, s_load_sink_p)
let i_load_sink_n = abs(@m.xmdac.xota.xml3.msky130_fd_pr__nfet_01v8[id])
meas tran f_load_sink_n find i_load_sink_n at=tend
let dev_load_sink_n = abs(i_load_sink_n/f_load_sink_n - 1)
meas tran t_load_sink_n when dev_load_sink_n=0.01 cross=last from=tp to=tend
let s_load_sink_n = (t_load_sink_n - tp)*1e9
echo "branch load_sink_n: final $&f_load_sink_n A, within 1 % after $&s_load_sink_n ns"
let time_ns = max(time_ns, s_load_sink_n)
let i_out_load_p = abs(@m.xmdac.xota.xmolp1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_out_load_p find i_out_load_p at=tend
let dev_out_load_p = abs(i_out_load_p/f_out_load_p - 1)
meas tran t_out_load_p when dev_out_load_p=0.01 cross=last from=tp to=tend
let s_out_load_p = (t_out_load_p - tp)*1e9
echo "branch out_load_p: final $&f_out_load_p A, within 1 % after $&s_out_load_p ns"
let time_ns = max(time_ns, s_out_load_p)
let i_out_load_n = abs(@m.xmdac.xota.xmoln1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_out_load_n find i_out_load_n at=tend
let dev_out_load_n = abs(i_out_load_n/f_out_load_n - 1)
meas tran t_out_load_n when dev_out_load_n=0.01 cross=last from=tp to=tend
let s_out_load_n = (t_out_load_n - tp)*1e9
echo "branch out_load_n: final $&f_out_load_n A, within 1 % after $&s_out_load_n ns"
let time_ns = max(time_ns, s_out_load_n)
let i_out_drive_p = abs(@m.xmdac.xota.xmop1.msky130_fd_pr__nfet_01v8[id])
meas tran f_out_drive_p find i_out_drive_p at=tend
let dev_out_drive_p = abs(i_out_drive_p/f_out_drive_p - 1)
meas tran t_out_drive_p when dev_out_drive_p=0.01 cross=last from=tp to=tend
let s_out_drive_p = (t_out_drive_p - tp)*1e9
echo "branch out_drive_p: final $&f_out_drive_p A, within 1 % after $&s_out_drive_p ns"
let time_ns = max(time_ns, s_out_drive_p)
let i_out_drive_n = abs(@m.xmdac.xota.xmon1.msky130_fd_pr__nfet_01v8[id])
meas tran f_out_drive_n find i_out_drive_n at=tend
let dev_out_drive_n = abs(i_out_drive_n/f_out_drive_n - 1)
meas tran t_out_drive_n when dev_out_drive_n=0.01 cross=last from=tp to=tend
let s_out_drive_n = (t_out_drive_n - tp)*1e9
echo "branch out_drive_n: final $&f_out_drive_n A, within 1 % after $&s_out_drive_n ns"
let time_ns = max(time_ns, s_out_drive_n)
let i_cm_tail = abs(@m.xmdac.xota.xmet1.msky130_fd_pr__nfet_01v8[id])
meas tran f_cm_tail find i_cm_tail at=tend
let dev_cm_tail = abs(i_cm_tail/f_cm_tail - 1)
meas tran t_cm_tail when dev_cm_tail=0.01 cross=last from=tp to=tend
let s_cm_tail = (t_cm_tail - tp)*1e9
echo "branch cm_tail: final $&f_cm_tail A, within 1 % after $&s_cm_tail ns"
let time_ns = max(time_ns, s_cm_tail)
let i_cm_load_p = abs(@m.xmdac.xota.xmd1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_cm_load_p find i_cm_load_p at=tend
let dev_cm_load_p = abs(i_cm_load_p/f_cm_load_p - 1)
meas tran t_cm_load_p when dev_cm_load_p=0.01 cross=last from=tp to=tend
let s_cm_load_p = (t_cm_load_p - tp)*1e9
echo "branch cm_load_p: final $&f_cm_load_p A, within 1 % after $&s_cm_load_p ns"
let time_ns = max(time_ns, s_cm_load_p)
let i_cm_load_n = abs(@m.xmdac.xota.xmd2.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_cm_load_n find i_cm_load_n at=tend
let dev_cm_load_n = abs(i_cm_load_n/f_cm_load_n - 1)
meas tran t_cm_load_n when dev_cm_load_n=0.01 cross=last from=tp to=tend
let s_cm_load_n = (t_cm_load_n - tp)*1e9
echo "branch cm_load_n: final $&f_cm_load_n A, within 1 % after $&s_cm_load_n ns"
let time_ns = max(time_ns, s_cm_load_n)
echo "time_ns = $&time_ns"
.endc
.end
