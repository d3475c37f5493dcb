SHA OTA bias restart

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.include $ROOT/benches/include/analog_core.sp

* Zero input, taken by the SHA in phi2 of every even cycle. The SHA holds in phi1 into
* the MDAC's sampling network and the comparators, as in a conversion.
Vsel sel_src 0 PULSE(0 {vdd} 251n 0.2n 0.2n 499.6n 1u)
Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9

.control
* Save one unit of each switched branch: tail, loads, CMFB sinks (released first), sinks released with the tail
save v(xa.ph1) v(xa.ph1e) v(vdd)
save @m.xa.xloop.xsha.xota.xtail.msky130_fd_pr__pfet_01v8[id]
save @m.xa.xloop.xsha.xota.xlp.msky130_fd_pr__pfet_01v8[id] @m.xa.xloop.xsha.xota.xln.msky130_fd_pr__pfet_01v8[id]
save @m.xa.xloop.xsha.xota.xcmp.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xsha.xota.xcmn.msky130_fd_pr__nfet_01v8[id]
save @m.xa.xloop.xsha.xota.xsbp.msky130_fd_pr__nfet_01v8[id] @m.xa.xloop.xsha.xota.xsbn.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 1760n 0 0.5n

let tail = @m.xa.xloop.xsha.xota.xtail.msky130_fd_pr__pfet_01v8[id]
let loadp = @m.xa.xloop.xsha.xota.xlp.msky130_fd_pr__pfet_01v8[id]
let loadn = @m.xa.xloop.xsha.xota.xln.msky130_fd_pr__pfet_01v8[id]
let cmfbp = @m.xa.xloop.xsha.xota.xcmp.msky130_fd_pr__nfet_01v8[id]
let cmfbn = @m.xa.xloop.xsha.xota.xcmn.msky130_fd_pr__nfet_01v8[id]
let sinkbp = @m.xa.xloop.xsha.xota.xsbp.msky130_fd_pr__nfet_01v8[id]
let sinkbn = @m.xa.xloop.xsha.xota.xsbn.msky130_fd_pr__nfet_01v8[id]

* Time the restart of cycle 3, from PH1 rising to PH1E falling
let vmid = v(vdd)[0]/2
let tstart = -1
let tend = -1
meas tran tstart when v(xa.ph1)=$&vmid rise=1 td=1400n
meas tran tend when v(xa.ph1e)=$&vmid fall=1 td=1400n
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
