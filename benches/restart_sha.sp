SHA OTA bias restart

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.include $ROOT/spice/sha.sp

* supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VCMS vcm_src 0 0.9
RCM vcm_src vcm 50
CCM vcm 0 10n
IBIAS vdd ibias dc 10u

* 2 MHz clock through the clock generator
VCLK clk_src 0 PULSE(0 {vdd} 0 0.2n 0.2n 249.8n 500n)
RCLK clk_src clk 200
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckcmp vdd vss clockgen

* SEL_IN high from a logic-level source
VSEL sel_src 0 {vdd}
RSEL sel_src sel 200

* Input at mid-scale, so the outputs stay near VCM and only the restart moves the
* branch currents (a held signal would move the folding nodes and the sink currents with them).
VINP vinp_src 0 0.9
VINN vinn_src 0 0.9
RVINP vinp_src vinp 300
RVINN vinn_src vinn 300
RRESP vcm resp 300
RRESN vcm resn 300
XBIAS ibias ph1 ph2
+ sha_vbn sha_vbnc sha_vbp sha_vbpc sha_vcmref sha_en1 sha_en1b sha_en2 sha_en2b
+ mdac_vbn mdac_vbnc mdac_vbp mdac_vbpc mdac_vcmref mdac_vclamp mdac_en1 mdac_en1b mdac_en2 mdac_en2b
+ vcmi_sha vcmi_mdac vdd vss bias_gen

XSHA vinp vinn resp resn sel vholdp vholdn vcm vcmi_sha
+ sha_vbn sha_vbnc sha_vbp sha_vbpc sha_vcmref sha_en1 sha_en1b sha_en2 sha_en2b
+ ph1 ph1b ph2 ph2b ph2e ph2eb vdd vdd vss sha

* MDAC sampling load, 1 pF each side through its phi1 switch, bottom plate opened by PH1E
XLTPN vholdp ph1 ldp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTPP vholdp ph1b ldp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLTNN vholdn ph1 ldn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTNP vholdn ph1b ldn vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLCP lsp ldp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLCN lsn ldn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLBP lsp ph1e vcmi_mdac vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBN lsn ph1e vcmi_mdac vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparators and wiring
CLP vholdp 0 0.2p
CLN vholdn 0 0.2p

.control
* Save one unit of each switched branch: tail, loads, CMFB sinks (released first), sinks released with the tail
save v(ph1) v(ph1e) v(vdd)
save @m.xsha.xota.xtail.msky130_fd_pr__pfet_01v8[id]
save @m.xsha.xota.xlp.msky130_fd_pr__pfet_01v8[id] @m.xsha.xota.xln.msky130_fd_pr__pfet_01v8[id]
save @m.xsha.xota.xcmp.msky130_fd_pr__nfet_01v8[id] @m.xsha.xota.xcmn.msky130_fd_pr__nfet_01v8[id]
save @m.xsha.xota.xsbp.msky130_fd_pr__nfet_01v8[id] @m.xsha.xota.xsbn.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 1260n 0 0.5n

let tail = @m.xsha.xota.xtail.msky130_fd_pr__pfet_01v8[id]
let loadp = @m.xsha.xota.xlp.msky130_fd_pr__pfet_01v8[id]
let loadn = @m.xsha.xota.xln.msky130_fd_pr__pfet_01v8[id]
let cmfbp = @m.xsha.xota.xcmp.msky130_fd_pr__nfet_01v8[id]
let cmfbn = @m.xsha.xota.xcmn.msky130_fd_pr__nfet_01v8[id]
let sinkbp = @m.xsha.xota.xsbp.msky130_fd_pr__nfet_01v8[id]
let sinkbn = @m.xsha.xota.xsbn.msky130_fd_pr__nfet_01v8[id]

* Time the restart of the third cycle, from PH1 rising to PH1E falling
let vmid = v(vdd)[0]/2
let tstart = -1
let tend = -1
meas tran tstart when v(ph1)=$&vmid rise=1 td=900n
meas tran tend when v(ph1e)=$&vmid fall=1 td=900n
let worst = -1
let good = 0
if tstart > 0
  if tend > tstart
    let tcheck = tend - 1n
    foreach branch tail loadp loadn cmfbp cmfbn sinkbp sinkbn
      * Take the final value just before PH1E falls and a band of 1 % of it
      let final = 0
      meas tran final find $branch at=$&tcheck
      let excess = abs($branch - final) - 0.01*abs(final)
      let tlast = -1
      meas tran tlast when excess=0 cross=last from=$&tstart to=$&tcheck
      let settle = (tlast - tstart)*1e9
      if tlast > tstart
        let good = good + 1
      else
        let settle = 1000
      end
      echo "branch $branch: final $&final A, within 1 % after $&settle ns"
      if settle > worst
        let worst = settle
      end
    end
  end
end

* Count a branch that never reached its band as a failure
if good < 7
  let worst = 1000
end
let time_ns = worst
echo "time_ns = $&time_ns"
.endc
.end
