MDAC OTA bias restart time
.include $ROOT/benches/include/analog_core.sp

* zero input, taken by the SHA in phi2 of every even cycle; in the odd cycles the
* SHA samples the residue, which loads the MDAC as in a conversion
Vsel sel_src 0 PULSE(0 {vdd} 251n 0.2n 0.2n 499.6n 1u)
Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9

.control
set noaskquit
save v(vdd) v(xa.ph2)
save @m.xa.xloop.xmdac.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa.xloop.xmdac.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa.xloop.xmdac.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa.xloop.xmdac.xota.xmf1.msky130_fd_pr__nfet_01v8[id]
save @m.xa.xloop.xmdac.xota.xmf4.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xmdac.xota.xml1.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xmdac.xota.xml3.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xmdac.xota.xmolp1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa.xloop.xmdac.xota.xmoln1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa.xloop.xmdac.xota.xmop1.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xmdac.xota.xmon1.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xmdac.xota.xmet1.msky130_fd_pr__nfet_01v8[id]
save @m.xa.xloop.xmdac.xota.xmd1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa.xloop.xmdac.xota.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 2000n

* one unit of each switched branch
let tail = abs(@m.xa.xloop.xmdac.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[id])
let top_p = abs(@m.xa.xloop.xmdac.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let top_n = abs(@m.xa.xloop.xmdac.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_sink_p = abs(@m.xa.xloop.xmdac.xota.xmf1.msky130_fd_pr__nfet_01v8[id])
let tail_sink_n = abs(@m.xa.xloop.xmdac.xota.xmf4.msky130_fd_pr__nfet_01v8[id])
let load_sink_p = abs(@m.xa.xloop.xmdac.xota.xml1.msky130_fd_pr__nfet_01v8[id])
let load_sink_n = abs(@m.xa.xloop.xmdac.xota.xml3.msky130_fd_pr__nfet_01v8[id])
let out_load_p = abs(@m.xa.xloop.xmdac.xota.xmolp1.msky130_fd_pr__pfet_01v8_lvt[id])
let out_load_n = abs(@m.xa.xloop.xmdac.xota.xmoln1.msky130_fd_pr__pfet_01v8_lvt[id])
let out_drive_p = abs(@m.xa.xloop.xmdac.xota.xmop1.msky130_fd_pr__nfet_01v8[id])
let out_drive_n = abs(@m.xa.xloop.xmdac.xota.xmon1.msky130_fd_pr__nfet_01v8[id])
let cm_tail = abs(@m.xa.xloop.xmdac.xota.xmet1.msky130_fd_pr__nfet_01v8[id])
let cm_load_p = abs(@m.xa.xloop.xmdac.xota.xmd1.msky130_fd_pr__pfet_01v8_lvt[id])
let cm_load_n = abs(@m.xa.xloop.xmdac.xota.xmd2.msky130_fd_pr__pfet_01v8_lvt[id])

* restart of cycle 3, from PH2 rising; the final value is taken 235 ns later
let vmid = v(vdd)[0]/2
let tp = -1
meas tran tp when v(xa.ph2)=$&vmid rise=1 td=1600n
let tend = tp + 235n
let time_ns = -1
let good = 0
if tp > 0
  foreach branch tail top_p top_n tail_sink_p tail_sink_n load_sink_p load_sink_n out_load_p out_load_n out_drive_p out_drive_n cm_tail cm_load_p cm_load_n
    let final = 0
    let tlast = -1
    meas tran final find $branch at=$&tend
    let excess = abs($branch - final) - 0.01*abs(final)
    meas tran tlast when excess=0 cross=last from=$&tp to=$&tend
    let settle = (tlast - tp)*1e9
    if tlast > tp
      let good = good + 1
    else
      let settle = 1000
    end
    echo "branch $branch: final $&final A, within 1 % after $&settle ns"
    let time_ns = max(time_ns, settle)
  end
end

* a branch that never reached its band voids the figure
if good < 14
  let time_ns = 1000
end
echo "time_ns = $&time_ns"
.endc
.end
