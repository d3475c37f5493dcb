SHA gain and settling error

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

* Differential input levels, one per cycle, changed in mid phi1 while the input switch is open.
* Cycle 0 warms up; cycles 1 to 6 are measured.
VINP vinp_src 0 PWL(0 0.75
+ 624n 0.75 625n 1.2
+ 1124n 1.2 1125n 0.6
+ 1624n 0.6 1625n 1.125
+ 2124n 1.125 2125n 0.75
+ 2624n 0.75 2625n 0.975
+ 3124n 0.975 3125n 0.875)
VINN vinn_src 0 PWL(0 1.05
+ 624n 1.05 625n 0.6
+ 1124n 0.6 1125n 1.2
+ 1624n 1.2 1625n 0.675
+ 2124n 0.675 2125n 1.05
+ 2624n 1.05 2625n 0.825
+ 3124n 0.825 3125n 0.925)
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
save v(vinp) v(vinn) v(vholdp) v(vholdn) v(ph1e) v(ph2e) v(vdd)
tran 0.1n 3760n 0 1n

let vin_diff = v(vinp) - v(vinn)
let hold_diff = v(vholdp) - v(vholdn)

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
  meas tran tin when v(ph2e)=$&vedge fall=1 td=$&after_in
  meas tran thold when v(ph1e)=$&vedge fall=1 td=$&after_out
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
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
