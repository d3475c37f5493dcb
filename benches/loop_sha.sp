SHA loop gain in the hold phase

* supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VCMS vcm_src 0 0.9
RCM vcm_src vcm 50
CCM vcm 0 10n
IBIAS vdd ibias dc 10u

* phases at their phi1 levels
VPH1 ph1_src 0 {vdd}
RPH1 ph1_src ph1 200
VPH1B ph1b_src 0 0
RPH1B ph1b_src ph1b 200
VPH2 ph2_src 0 0
RPH2 ph2_src ph2 200
VPH2B ph2b_src 0 {vdd}
RPH2B ph2b_src ph2b 200
VPH2E ph2e_src 0 0
RPH2E ph2e_src ph2e 200
VPH1E ph1e_src 0 {vdd}
RPH1E ph1e_src ph1e 200
VSEL sel_src 0 {vdd}
RSEL sel_src sel 200

* inputs idle at the common mode
RVINP vcm vinp 300
RVINN vcm vinn 300
RRESP vcm resp 300
RRESN vcm resn 300

XBIAS ibias ph1 ph2
+ sha_vbn sha_vbnc sha_vbp sha_vbpc sha_vcmref sha_en1 sha_en1b sha_en2 sha_en2b
+ mdac_vbn mdac_vbnc mdac_vbp mdac_vbpc mdac_vcmref mdac_vclamp mdac_en1 mdac_en1b mdac_en2 mdac_en2b
+ vcmi_sha vcmi_mdac vdd vss bias_gen

* SHA wired as in its parent (same wire estimates), with the loops broken at the OTA pins
XCORE vinp vinn resp resn sel sump sumn outp outn vcmi_sha ph1 ph1b ph2 ph2e vdd vss sha_core
XOTA sumn sump otap otan cmfb cmgate sha_vbn sha_vbnc sha_vbp sha_vbpc sha_vcmref sha_en1 sha_en1b sha_en2 sha_en2b
+ vcm ph2 ph2b vdd vss sha_ota
Cw_SUMP sump vss 3f
Cw_SUMN sumn vss 3f
Cw_VHOLDP outp vss 5f
Cw_VHOLDN outn vss 5f
Cw_CMFB cmfb vss 2f

* Tian probes: series sources and shunt currents at each output (differential loop)
* and between the CMFB capacitors and the sink gates (common-mode loop)
VTP outp otap dc 0 ac 0
VTN outn otan dc 0 ac 0
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0
VTC cmgate cmfb dc 0 ac 0
ITC 0 cmgate dc 0 ac 0

* DC operating point of the hold phase; open above 10 Hz
LOP outp vodp 1e12
LON outn vodn 1e12
VODP vodp 0 0.9
VODN vodn 0 0.9
LSP sump vcmi_sha 1e12
LSN sumn vcmi_sha 1e12
LCM cmfb sha_vcmref 1e12

* MDAC sampling load, 1 pF each side through its phi1 switch
XLTPN outp ph1 ldp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTPP outp ph1b ldp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLTNN outn ph1 ldn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTNP outn ph1b ldn vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLCP lsp ldp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLCN lsn ldn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLBP lsp ph1e vcmi_mdac_src vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBN lsn ph1e vcmi_mdac_src vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCMIM vcmi_mdac_src 0 0.5
* comparators and wiring
CLP outp 0 0.2p
CLN outn 0 0.2p

.control
save all
let dm_pm_min = 1000
let cm_pm_min = 1000
let dm_gain_min = 1000
let dm_ugf_min = 1e15
let cm_ugf_min = 1e15
let good = 0

foreach half 0 0.3 -0.3
  * Place the outputs at 0.9 V and at both swing edges
  let vp = 0.9 + $half
  let vn = 0.9 - $half
  alter vodp dc = $&vp
  alter vodn dc = $&vn

  foreach mode 1 2
    * Inject a voltage
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0
    alter @itc[acmag] = 0
    if $mode = 1
      alter @vtp[acmag] = 1
      alter @vtn[acmag] = 1
      alter @vtn[acphase] = 180
    else
      alter @vtc[acmag] = 1
    end
    ac dec 20 10 10g
    set vrun = $curplot

    * Inject a current
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0
    alter @vtc[acmag] = 0
    if $mode = 1
      alter @itp[acmag] = 1
      alter @itn[acmag] = 1
      alter @itn[acphase] = 180
    else
      alter @itc[acmag] = 1
    end
    ac dec 20 10 10g

    * Combine the two injections into the loop gain (Tian), per half circuit
    if $mode = 1
      let i1 = -({$vrun}.i(vtp) - {$vrun}.i(vtn))/2
      let y1 = ({$vrun}.v(outp) - {$vrun}.v(outn))/2
      let i2 = -(i(vtp) - i(vtn))/2
      let y2 = (v(outp) - v(outn))/2
    else
      let i1 = -{$vrun}.i(vtc)
      let y1 = {$vrun}.v(cmgate)
      let i2 = -i(vtc)
      let y2 = v(cmgate)
    end
    let yleft = i1 - i2/y2*y1
    let yright = (i2 + 1)/y2
    let loop = -(yleft + i2/y2)/(yleft + yright)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)

    * Preset failing values, since a failed meas keeps the old one
    let ugf = -1
    let phase = -1000
    let lowgain = -1000
    meas ac ugf when loop_db=0
    meas ac phase find loop_ph at=ugf
    meas ac lowgain find loop_db at=100
    let margin = 180 + phase
    echo "level $half mode $mode (1 dm, 2 cm): loop gain $&lowgain dB, crossover $&ugf Hz, margin $&margin deg"
    if ugf > 0
      let good = good + 1
    end

    if $mode = 1
      if margin < dm_pm_min
        let dm_pm_min = margin
      end
      if lowgain < dm_gain_min
        let dm_gain_min = lowgain
      end
      if ugf < dm_ugf_min
        let dm_ugf_min = ugf
      end
    else
      if margin < cm_pm_min
        let cm_pm_min = margin
      end
      if ugf < cm_ugf_min
        let cm_ugf_min = ugf
      end
    end
    destroy $vrun
    destroy $curplot
  end
end

* Report the worst of the three output levels; a missing crossover prints a failing margin
if good < 6
  let dm_pm_min = -999
  let cm_pm_min = -999
end
let dm_pm_deg = dm_pm_min
let cm_pm_deg = cm_pm_min
let dm_gain_db = dm_gain_min
let dm_ugf_mhz = dm_ugf_min/1e6
let cm_ugf_mhz = cm_ugf_min/1e6
echo "dm_pm_deg = $&dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "dm_gain_db = $&dm_gain_db"
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
