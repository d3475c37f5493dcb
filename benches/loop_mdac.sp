MDAC loop gain in the amplify phase, differential and common mode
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

* amplify-phase levels on every switch, d = 0
VPH1 PH1 0 0
VPH1B PH1B 0 {vdd}
VPH1E PH1E 0 0
VPH1EB PH1EB 0 {vdd}
VPH2 PH2 0 {vdd}
VPH2B PH2B 0 0
VPH2E PH2E 0 {vdd}
VPH2EB PH2EB 0 0
VDP DP 0 0
VDPB DPB 0 {vdd}
VDZ DZ 0 {vdd}
VDZB DZB 0 0
VDM DM 0 0
VDMB DMB 0 {vdd}

* held SHA output, disconnected in phi2
VHP VHPS 0 0.9
RHP VHPS VHOLDP 1k
VHN VHNS 0 0.9
RHN VHNS VHOLDN 1k

XBIAS IBIAS PH1 PH2
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ VCMI_SHA VCMI_MDAC VDD VSS bias_gen

* MDAC leaves wired as in the mdac parent, with the loops opened at the OTA
* outputs (differential) and between the sense node and the error amplifier
* (common mode)
XCORE VHOLDP VHOLDN SUMP SUMN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS mdac_core
XOTA SUMN SUMP OTAP OTAN CMS CMG MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP
+ MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B VCM VDD VSS mdac_ota

* wire loads of the mdac parent on the loop nodes
CWSP SUMP 0 6f
CWSN SUMN 0 6f
CWRP RESP 0 12f
CWRN RESN 0 12f

* SHA sampling the residue
VSEL SEL_IN 0 0
VIP VINPS 0 0.9
RIP VINPS VINP 300
VIN VINNS 0 0.9
RIN VINNS VINN 300
XSHA VINP VINN RESP RESN SEL_IN SHOP SHON VCM VCMI_SHA
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ PH1 PH1B PH2 PH2B PH2E PH2EB VDD VDD VSS sha

* comparators and wiring on the held value
CSHOP SHOP 0 50f
CSHON SHON 0 50f

* injection probes
.param dv=0 di=0 cv=0 ci=0
VJP RESP OTAP DC 0 AC {dv}
VJN RESN OTAN DC 0 AC {-dv}
IJP 0 RESP DC 0 AC {di}
IJN 0 RESN DC 0 AC {-di}
VJC CMG CMS DC 0 AC {cv}
IJC 0 CMG DC 0 AC {ci}

* Charge alone sets the summing and sense nodes in this phase. Resistive paths
* with the divider ratio of the capacitors give them their operating points, so
* the differential feedback factor stays flat down to DC. The summing nodes get
* no common-mode path, as in the circuit, where their charge fixes it.
EFP FBP 0 VOL = 'V(VCMI_MDAC) + 0.5*(V(RESP) - V(RESN))'
EFN FBN 0 VOL = 'V(VCMI_MDAC) - 0.5*(V(RESP) - V(RESN))'
RFP FBP SUMP 120MEG
RFN FBN SUMN 120MEG
RGP SUMP VCMI_MDAC 100MEG
RGN SUMN VCMI_MDAC 100MEG
ECS CSDC 0 VOL = '0.5*(V(RESP) + V(RESN))'
RCS CSDC CMS 1G

.save v(OTAP) v(OTAN) v(RESP) v(RESN) v(CMS) v(CMG) i(VJP) i(VJN) i(VJC)

.control
set noaskquit

* Each loop gain comes from Middlebrook's double injection: Tv from the
* voltage run, Ti as the current into the driving side over that into the
* load side, and T = (Tv Ti - 1)/(Tv + Ti + 2).

* differential, voltage then current injection
alterparam dv=1
reset
ac dec 20 10 1g
let tvd = -(v(otap) - v(otan))/(v(resp) - v(resn))
alterparam dv=0
alterparam di=1
reset
ac dec 20 10 1g
let ix = i(vjp) - i(vjn)
let iy = 2 - ix
let ti = ix/iy
let t = (ac1.tvd*ti - 1)/(ac1.tvd + ti + 2)
let tdb = db(t)
let tph = 180/pi*ph(t)
meas ac dm_ugf_hz when tdb=0 fall=1
meas ac dm_phase_deg find tph at=dm_ugf_hz
* A principal phase above zero at crossover lies beyond -180 degrees
if dm_phase_deg > 0
  let dm_pm_deg = dm_phase_deg - 180
else
  let dm_pm_deg = 180 + dm_phase_deg
end
let dm_gain_db = tdb[0]
let dm_ugf_mhz = dm_ugf_hz/1e6
echo "dm_gain_db = $&dm_gain_db"
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "dm_pm_deg = $&dm_pm_deg"

* common mode, voltage then current injection
alterparam di=0
alterparam cv=1
reset
ac dec 20 10 1g
let tvc = -v(cms)/v(cmg)
alterparam cv=0
alterparam ci=1
reset
ac dec 20 10 1g
let ixc = i(vjc)
let tic = ixc/(1 - ixc)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*ph(tc)
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_phase_deg find tcph at=cm_ugf_hz
* A principal phase above zero at crossover lies beyond -180 degrees
if cm_phase_deg > 0
  let cm_pm_deg = cm_phase_deg - 180
else
  let cm_pm_deg = 180 + cm_phase_deg
end
let cm_gain_db = tcdb[0]
let cm_ugf_mhz = cm_ugf_hz/1e6
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
