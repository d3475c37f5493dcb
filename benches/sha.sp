SHA gain and settling error

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.include $ROOT/benches/include/analog_core.sp

* SEL_IN high in every cycle, so the SHA samples the input in each phi2 and holds it
* into the MDAC's sampling network and the comparators in the next phi1
Vsel sel_src 0 {vdd}

* Differential input levels, one per cycle, changed in mid phi1 while the input switch is open.
* Cycle 0 warms up; cycles 1 to 6 are measured.
Vinp vinp_src 0 PWL(0 0.75
+ 624n 0.75 625n 1.2
+ 1124n 1.2 1125n 0.6
+ 1624n 0.6 1625n 1.125
+ 2124n 1.125 2125n 0.75
+ 2624n 0.75 2625n 0.975
+ 3124n 0.975 3125n 0.875)
Vinn vinn_src 0 PWL(0 1.05
+ 624n 1.05 625n 0.6
+ 1124n 0.6 1125n 1.2
+ 1624n 1.2 1625n 0.675
+ 2124n 0.675 2125n 1.05
+ 2624n 1.05 2625n 0.825
+ 3124n 0.825 3125n 0.925)

.control
save v(vinp) v(vinn) v(xa.xloop.vholdp) v(xa.xloop.vholdn) v(xa.ph1e) v(xa.ph2e) v(vdd) v(xa.vcmi_sha)
tran 0.1n 3760n 0 1n

let vin_diff = v(vinp) - v(vinn)
let hold_diff = v(xa.xloop.vholdp) - v(xa.xloop.vholdn)

* Read both values 0.5 ns before their edges reach 90 % of VDD, while the switches are
* still on. The MDAC bottom-plate switch kicks its own load once it turns off, after its
* charge is frozen, and an interpolation across that edge would take in part of the kick.
let vedge = 0.9*v(vdd)[0]
let worst = -1
let good = 0
let inputs = vector(7)
let helds = vector(7)
let sample = 1
while sample <= 6
  * Find the sample's PH2E edge and the next PH1E edge
  let after_in = sample*500n + 300n
  let after_out = sample*500n + 600n
  let tin = -1
  let thold = -1
  let vin = 1000
  let vheld = 1000
  meas tran tin when v(xa.ph2e)=$&vedge fall=1 td=$&after_in
  meas tran thold when v(xa.ph1e)=$&vedge fall=1 td=$&after_out
  if tin > 0
    if thold > tin
      let tin_read = tin - 0.5n
      let thold_read = thold - 0.5n
      meas tran vin find vin_diff at=$&tin_read
      meas tran vheld find hold_diff at=$&thold_read
      if abs(vin) < 100
        if abs(vheld) < 100
          let good = good + 1
        end
      end
    end
  end
  let inputs[sample] = vin
  let helds[sample] = vheld
  * Rate the error against full scale (0.6 V), which at the +-0.6 V inputs is the relative gain error
  let error = 100*abs(vheld - vin)/0.6
  echo "sample $&sample: input $&vin V, held $&vheld V, error $&error %"
  if error > worst
    let worst = error
  end
  let sample = sample + 1
end

* Take the gain from the two full-scale samples (cycles 1 and 2)
let gain = (helds[1] - helds[2])/(inputs[1] - inputs[2])
let gain_error_pct = 100*abs(gain - 1)
if good < 6
  let worst = 1000
end
let error_pct = worst
echo "error_pct = $&error_pct"

* input common mode of the SHA OTA, which its bottom-plate switches must pass
meas tran vcmi_sha_v avg v(xa.vcmi_sha) from=1u to=3u
echo "vcmi_sha_v = $&vcmi_sha_v"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
