MDAC residue error 200 ns after bias restart
.include $ROOT/benches/include/analog_core.sp

* The SHA takes a new input in phi2 of every even cycle and the MDAC amplifies it in
* the odd cycle after, while the SHA samples the residue as in a conversion.
Vsel sel_src 0 PULSE(0 {vdd} 251n 0.2n 0.2n 499.6n 1u)

* Test t is sampled in cycle 2t and amplified in cycle 2t + 1. Full-scale inputs
* alternate in sign, and four inputs sit 10 mV inside and outside both thresholds.
Vinp vinp_src 0 PWL(0 0.9
+ 1050n 0.9 1070n 1.2 2050n 1.2 2070n 0.6 3050n 0.6 3070n 0.98 4050n 0.98 4070n 1.2
+ 5050n 1.2 5070n 0.97 6050n 0.97 6070n 0.6 7050n 0.6 7070n 0.83 8050n 0.83 8070n 0.82)
Vinn vinn_src 0 PWL(0 0.9
+ 1050n 0.9 1070n 0.6 2050n 0.6 2070n 1.2 3050n 1.2 3070n 0.82 4050n 0.82 4070n 0.6
+ 5050n 0.6 5070n 0.83 6050n 0.83 6070n 1.2 7050n 1.2 7070n 0.97 8050n 0.97 8070n 0.98)

.control
set noaskquit
save v(vdd) v(vrefp) v(vrefn) v(cmp_hi) v(cmp_lo) v(xa.ph1e) v(xa.ph2)
+ v(xa.xloop.vholdp) v(xa.xloop.vholdn) v(xa.xloop.resp) v(xa.xloop.resn)
tran 0.1n 9000n 0 0.5n

let vx = v(xa.xloop.vholdp) - v(xa.xloop.vholdn)
let vr = v(xa.xloop.resp) - v(xa.xloop.resn)
let vref = v(vrefp) - v(vrefn)
let vmid = v(vdd)[0]/2
let lsb = 1.171875e-3

* tests 1 to 8; kind 1 is full scale, kind 2 near a threshold
compose kinds values 0 1 1 2 1 2 1 2 2
let error_full_scale_lsb = 0
let error_threshold_lsb = 0
let good = 0
let test = 1
while test <= 8
  let cycle = 2*test + 1

  * held value just before PH1E falls, since the switch edge glitches the input node
  let after_hold = cycle*500n + 50n
  let after_phase = cycle*500n + 100n
  let tx = -1
  let tp = -1
  meas tran tx when v(xa.ph1e)=$&vmid fall=1 td=$&after_hold
  meas tran tp when v(xa.ph2)=$&vmid rise=1 td=$&after_phase
  if tx > 0
    if tp > tx
      let held_at = tx - 1n
      let residue_at = tp + 200n
      let digit_at = tp + 100n
      meas tran x find vx at=$&held_at
      meas tran r find vr at=$&residue_at
      meas tran reference find vref at=$&residue_at
      meas tran hi find v(cmp_hi) at=$&digit_at
      meas tran lo find v(cmp_lo) at=$&digit_at

      * digit from the comparators, d = CMP_HI + CMP_LO - 1
      let d = (hi gt vmid) + (lo gt vmid) - 1
      let error = (r - (2*x - d*reference))/lsb
      echo "test $&test: held $&x V, d = $&d, residue $&r V, error $&error LSB"
      if kinds[test] = 1
        let error_full_scale_lsb = max(error_full_scale_lsb, abs(error))
      else
        let error_threshold_lsb = max(error_threshold_lsb, abs(error))
      end
      let good = good + 1
    end
  end
  let test = test + 1
end

* a test that found no edge voids the figure
if good < 8
  echo "only $&good of 8 tests found their edges"
  let error_full_scale_lsb = 1000
end
let error_lsb = max(error_full_scale_lsb, error_threshold_lsb)
echo "error_full_scale_lsb = $&error_full_scale_lsb"
echo "error_threshold_lsb = $&error_threshold_lsb"
echo "error_lsb = $&error_lsb"

* residue waveform for the settling plot
set wr_singlescale
set wr_vecnames
option numdgt=7
let residue = vr
let phase2 = v(xa.ph2)
wrdata residue_wave.txt residue phase2
.endc
.end
