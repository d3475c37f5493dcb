MDAC interstage gain from two inputs near mid-scale
.include $ROOT/benches/include/analog_core.sp

* The SHA takes a new input in phi2 of every even cycle and the MDAC amplifies it in
* the odd cycle after, while the SHA samples the residue as in a conversion.
Vsel sel_src 0 PULSE(0 {vdd} 251n 0.2n 0.2n 499.6n 1u)

* Tests 1 and 2 at +-0.1 V. The digit is held at d = 0 (CMP_HI low, CMP_LO high) through
* 10 ohm, stronger than the comparator outputs: their decisions on the held value sit up
* to 100 mV inside the 0.15 V thresholds, and a d of +-1 would bring the reference path
* into the gain.
Vhi hi_src 0 0
Rhi hi_src cmp_hi 10
Vlo lo_src 0 {vdd}
Rlo lo_src cmp_lo 10
Vinp vinp_src 0 PWL(0 0.9 1050n 0.9 1070n 0.95 2050n 0.95 2070n 0.85)
Vinn vinn_src 0 PWL(0 0.9 1050n 0.9 1070n 0.85 2050n 0.85 2070n 0.95)

.control
set noaskquit
save v(vdd) v(vrefp) v(vrefn) v(cmp_hi) v(cmp_lo) v(xa.ph1e) v(xa.ph2) v(xa.ph2e)
+ v(xa.xloop.vholdp) v(xa.xloop.vholdn) v(xa.xloop.resp) v(xa.xloop.resn)

* The 0.25 ns step cap moves error_pct by under 0.004 % against 0.1 ns, at
* less than half the run time; 0.5 ns moved it by 0.006 %.
tran 0.1n 3050n 0 0.25n

let vx = v(xa.xloop.vholdp) - v(xa.xloop.vholdn)
let vr = v(xa.xloop.resp) - v(xa.xloop.resn)
let vref = v(vrefp) - v(vrefn)
let vmid = v(vdd)[0]/2
let inputs = vector(3)
let outputs = vector(3)
let good = 0
let test = 1
while test <= 2
  let cycle = 2*test + 1
  let after_hold = cycle*500n + 50n
  let after_phase = cycle*500n + 100n
  let tx = -1
  let tp = -1
  let te = -1
  meas tran tx when v(xa.ph1e)=$&vmid fall=1 td=$&after_hold
  meas tran tp when v(xa.ph2)=$&vmid rise=1 td=$&after_phase
  if tp > tx
    if tx > 0

      * residue as the SHA samples it, just before PH2E falls
      let after_restart = tp + 100n
      meas tran te when v(xa.ph2e)=$&vmid fall=1 td=$&after_restart
      if te > tp
        let held_at = tx - 1n
        let residue_at = te - 1n
        let digit_at = tp + 100n
        meas tran x find vx at=$&held_at
        meas tran r find vr at=$&residue_at
        meas tran reference find vref at=$&residue_at
        meas tran hi find v(cmp_hi) at=$&digit_at
        meas tran lo find v(cmp_lo) at=$&digit_at

        * add back the DAC step, in case a comparator sample moved a digit
        let d = (hi gt vmid) + (lo gt vmid) - 1
        let inputs[test] = x
        let outputs[test] = r + d*reference
        echo "test $&test: held $&x V, d = $&d, residue $&r V"
        let good = good + 1
      end
    end
  end
  let test = test + 1
end

let gain = (outputs[2] - outputs[1])/(inputs[2] - inputs[1])
let error_pct = 100*abs(gain/2 - 1)
if good < 2
  echo "only $&good of 2 tests found their edges"
  let error_pct = 1000
end
echo "gain = $&gain"
echo "error_pct = $&error_pct"
.endc
.end
