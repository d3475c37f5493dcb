MDAC interstage gain from two inputs with d = 0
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
VINP INPS 0 PWL(0n 0.9000 450n 0.9000 470n 0.9700 950n 0.9700 970n 0.8300)
RINP INPS VHOLDP 1k
VINN INNS 0 PWL(0n 0.9000 450n 0.9000 470n 0.8300 950n 0.8300 970n 0.9700)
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

.control
set noaskquit

* The 0.25 ns step cap moves error_pct by under 0.004 % against 0.1 ns, at
* less than half the run time; 0.5 ns moved it by 0.006 %.
tran 0.1n 1620n 0 0.25n
let vx = v(vholdp) - v(vholdn)
let vr = v(resp) - v(resn)

* residues read as the SHA samples them, just before PH2E falls (the switch
* edge itself glitches the output)
meas tran tx1 when v(ph1e)=0.9 fall=1 td=595n
meas tran tp1 when v(ph2)=0.9 rise=1 td=845n
let tb1 = tx1 - 1e-9
meas tran x1 find vx at=tb1
let tq1 = tp1 + 100e-9
meas tran te1 when v(ph2e)=0.9 fall=1 td=tq1
let tr1 = te1 - 1e-9
meas tran r1 find vr at=tr1
meas tran tx2 when v(ph1e)=0.9 fall=1 td=1095n
meas tran tp2 when v(ph2)=0.9 rise=1 td=1345n
let tb2 = tx2 - 1e-9
meas tran x2 find vx at=tb2
let tq2 = tp2 + 100e-9
meas tran te2 when v(ph2e)=0.9 fall=1 td=tq2
let tr2 = te2 - 1e-9
meas tran r2 find vr at=tr2
let gain = (r2 - r1)/(x2 - x1)
let error_pct = 100*abs(gain/2 - 1)
echo "x1 = $&x1 V, r1 = $&r1 V, x2 = $&x2 V, r2 = $&r2 V"
echo "gain = $&gain"
echo "error_pct = $&error_pct"
.endc
.end
