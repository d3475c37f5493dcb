MDAC residue error 200 ns after bias restart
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
VINP INPS 0 PWL(0n 0.9000 450n 0.9000 470n 1.2000 950n 1.2000 970n 0.6000 1450n 0.6000 1470n 1.2000 1950n 1.2000 1970n 0.9800 2450n 0.9800 2470n 0.6000 2950n 0.6000 2970n 0.9700 3450n 0.9700 3470n 1.2000 3950n 1.2000 3970n 0.8300 4450n 0.8300 4470n 0.6000 4950n 0.6000 4970n 0.8200)
RINP INPS VHOLDP 1k
VINN INNS 0 PWL(0n 0.9000 450n 0.9000 470n 0.6000 950n 0.6000 970n 1.2000 1450n 1.2000 1470n 0.6000 1950n 0.6000 1970n 0.8200 2450n 0.8200 2470n 1.2000 2950n 1.2000 2970n 0.8300 3450n 0.8300 3470n 0.6000 3950n 0.6000 3970n 0.9700 4450n 0.9700 4470n 1.2000 4950n 1.2000 4970n 0.9800)
RINN INNS VHOLDN 1k

* comparator decisions, 2.5 ns after CLK falls; d = CMP_HI + CMP_LO - 1
VHI HIS 0 PWL(0n 0 852.5n 0 852.7n {vdd} 1352.5n {vdd} 1352.7n 0 1852.5n 0 1852.7n {vdd} 2852.5n {vdd} 2852.7n 0 3852.5n 0 3852.7n {vdd} 4352.5n {vdd} 4352.7n 0)
RHI HIS CMP_HI 300
VLO LOS 0 PWL(0n {vdd} 1352.5n {vdd} 1352.7n 0 1852.5n 0 1852.7n {vdd} 2852.5n {vdd} 2852.7n 0 3352.5n 0 3352.7n {vdd} 4852.5n {vdd} 4852.7n 0)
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
tran 0.1n 5600n
let vx = v(vholdp) - v(vholdn)
let vr = v(resp) - v(resn)
let vref = v(vrefp) - v(vrefn)

* each residue against 2x - d Vref, with the input held just before PH1E falls
* (the switch edge itself glitches the input node); LSB 1.171875 mV
meas tran tx1 when v(ph1e)=0.9 fall=1 td=595n
meas tran tp1 when v(ph2)=0.9 rise=1 td=845n
let tb1 = tx1 - 1e-9
meas tran x1 find vx at=tb1
let ta1 = tp1 + 200e-9
meas tran r1 find vr at=ta1
meas tran vr1 find vref at=ta1
let e1 = (r1 - (2*x1 - (1)*vr1))/1.171875e-3
echo "cycle 1: x = $&x1 V, d = 1, residue = $&r1 V, error = $&e1 LSB"
meas tran tx2 when v(ph1e)=0.9 fall=1 td=1095n
meas tran tp2 when v(ph2)=0.9 rise=1 td=1345n
let tb2 = tx2 - 1e-9
meas tran x2 find vx at=tb2
let ta2 = tp2 + 200e-9
meas tran r2 find vr at=ta2
meas tran vr2 find vref at=ta2
let e2 = (r2 - (2*x2 - (-1)*vr2))/1.171875e-3
echo "cycle 2: x = $&x2 V, d = -1, residue = $&r2 V, error = $&e2 LSB"
meas tran tx3 when v(ph1e)=0.9 fall=1 td=1595n
meas tran tp3 when v(ph2)=0.9 rise=1 td=1845n
let tb3 = tx3 - 1e-9
meas tran x3 find vx at=tb3
let ta3 = tp3 + 200e-9
meas tran r3 find vr at=ta3
meas tran vr3 find vref at=ta3
let e3 = (r3 - (2*x3 - (1)*vr3))/1.171875e-3
echo "cycle 3: x = $&x3 V, d = 1, residue = $&r3 V, error = $&e3 LSB"
meas tran tx4 when v(ph1e)=0.9 fall=1 td=2095n
meas tran tp4 when v(ph2)=0.9 rise=1 td=2345n
let tb4 = tx4 - 1e-9
meas tran x4 find vx at=tb4
let ta4 = tp4 + 200e-9
meas tran r4 find vr at=ta4
meas tran vr4 find vref at=ta4
let e4 = (r4 - (2*x4 - (1)*vr4))/1.171875e-3
echo "cycle 4: x = $&x4 V, d = 1, residue = $&r4 V, error = $&e4 LSB"
meas tran tx5 when v(ph1e)=0.9 fall=1 td=2595n
meas tran tp5 when v(ph2)=0.9 rise=1 td=2845n
let tb5 = tx5 - 1e-9
meas tran x5 find vx at=tb5
let ta5 = tp5 + 200e-9
meas tran r5 find vr at=ta5
meas tran vr5 find vref at=ta5
let e5 = (r5 - (2*x5 - (-1)*vr5))/1.171875e-3
echo "cycle 5: x = $&x5 V, d = -1, residue = $&r5 V, error = $&e5 LSB"
meas tran tx6 when v(ph1e)=0.9 fall=1 td=3095n
meas tran tp6 when v(ph2)=0.9 rise=1 td=3345n
let tb6 = tx6 - 1e-9
meas tran x6 find vx at=tb6
let ta6 = tp6 + 200e-9
meas tran r6 find vr at=ta6
meas tran vr6 find vref at=ta6
let e6 = (r6 - (2*x6 - (0)*vr6))/1.171875e-3
echo "cycle 6: x = $&x6 V, d = 0, residue = $&r6 V, error = $&e6 LSB"
meas tran tx7 when v(ph1e)=0.9 fall=1 td=3595n
meas tran tp7 when v(ph2)=0.9 rise=1 td=3845n
let tb7 = tx7 - 1e-9
meas tran x7 find vx at=tb7
let ta7 = tp7 + 200e-9
meas tran r7 find vr at=ta7
meas tran vr7 find vref at=ta7
let e7 = (r7 - (2*x7 - (1)*vr7))/1.171875e-3
echo "cycle 7: x = $&x7 V, d = 1, residue = $&r7 V, error = $&e7 LSB"
meas tran tx8 when v(ph1e)=0.9 fall=1 td=4095n
meas tran tp8 when v(ph2)=0.9 rise=1 td=4345n
let tb8 = tx8 - 1e-9
meas tran x8 find vx at=tb8
let ta8 = tp8 + 200e-9
meas tran r8 find vr at=ta8
meas tran vr8 find vref at=ta8
let e8 = (r8 - (2*x8 - (0)*vr8))/1.171875e-3
echo "cycle 8: x = $&x8 V, d = 0, residue = $&r8 V, error = $&e8 LSB"
meas tran tx9 when v(ph1e)=0.9 fall=1 td=4595n
meas tran tp9 when v(ph2)=0.9 rise=1 td=4845n
let tb9 = tx9 - 1e-9
meas tran x9 find vx at=tb9
let ta9 = tp9 + 200e-9
meas tran r9 find vr at=ta9
meas tran vr9 find vref at=ta9
let e9 = (r9 - (2*x9 - (-1)*vr9))/1.171875e-3
echo "cycle 9: x = $&x9 V, d = -1, residue = $&r9 V, error = $&e9 LSB"
meas tran tx10 when v(ph1e)=0.9 fall=1 td=5095n
meas tran tp10 when v(ph2)=0.9 rise=1 td=5345n
let tb10 = tx10 - 1e-9
meas tran x10 find vx at=tb10
let ta10 = tp10 + 200e-9
meas tran r10 find vr at=ta10
meas tran vr10 find vref at=ta10
let e10 = (r10 - (2*x10 - (-1)*vr10))/1.171875e-3
echo "cycle 10: x = $&x10 V, d = -1, residue = $&r10 V, error = $&e10 LSB"

* worst of each group
let error_full_scale_lsb = 0
let error_threshold_lsb = 0
let error_full_scale_lsb = max(error_full_scale_lsb, abs(e1))
let error_full_scale_lsb = max(error_full_scale_lsb, abs(e2))
let error_full_scale_lsb = max(error_full_scale_lsb, abs(e3))
let error_full_scale_lsb = max(error_full_scale_lsb, abs(e5))
let error_full_scale_lsb = max(error_full_scale_lsb, abs(e7))
let error_full_scale_lsb = max(error_full_scale_lsb, abs(e9))
let error_threshold_lsb = max(error_threshold_lsb, abs(e4))
let error_threshold_lsb = max(error_threshold_lsb, abs(e6))
let error_threshold_lsb = max(error_threshold_lsb, abs(e8))
let error_threshold_lsb = max(error_threshold_lsb, abs(e10))
let error_lsb = max(error_full_scale_lsb, error_threshold_lsb)
echo "error_full_scale_lsb = $&error_full_scale_lsb"
echo "error_threshold_lsb = $&error_threshold_lsb"
echo "error_lsb = $&error_lsb"
.endc
.end
