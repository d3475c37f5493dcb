Comparator decision time at 1 mV overdrive

.include $ROOT/spice/subadc.sp

* supplies, the sub-ADC apart for its own current
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VSS VSS 0 0

* references through 50 ohm with 10 nF off-chip decoupling
VRP VRPS VSS 1.2
VRN VRNS VSS 0.6
RRP VRPS VREFP 50
RRN VRNS VREFN 50
CDRP VREFP VSS 10n
CDRN VREFN VSS 10n

* clocks from the clock generator
VCLK CLKS VSS PULSE(0 {vdd} 100n 1n 1n 249n 500n)
RCLK CLKS CLK 200
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP VDD VSS clockgen
XL1 PH1 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL2 PH1B VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL3 PH2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL4 PH2B VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL5 PH1E VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XL6 PH1EB VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XL7 PH2E VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XL8 PH2EB VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* held value, set for each run, from 300 ohm and the 1.4 pF SHA load
VHP HPS VSS 0.975
VHN HNS VSS 0.825
RHP HPS VHOLDP 300
RHN HNS VHOLDN 300
XHP VHOLDP VSS sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XHN VHOLDN VSS sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
RRST VDDA RST_N 1k

XSUB VHOLDP VHOLDN VREFP VREFN CKCMP RST_N CMP_HI CMP_LO VDDA VSS subadc

* decoder and logic loads
XDEC CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDD VSS dac_decode
XBH CMP_HI VSS VSS VDD VDD BHO sky130_fd_sc_hd__buf_2
XBL CMP_LO VSS VSS VDD VDD BLO sky130_fd_sc_hd__buf_2

.save v(VDD) v(CKCMP) v(CMP_HI) i(VDDA)

.control
set noaskquit
* Latched decisions need the tighter tolerance: at the default one the integrator
* can flip a resolved latch and move the trip point by tens of mV.
option method=gear reltol=1e-4

* find the trip point of the upper comparator to 0.03 mV by bisection over single decisions
set lo = 0.142
set hi = 0.158
set bad = 0
foreach step 0 1 2 3 4 5 6 7 8 9
  if $step = 0
    let held = $lo
  end
  if $step = 1
    let held = $hi
  end
  if $step > 1
    let held = ($lo + $hi)/2
  end
  set held = "$&held"
  let vp = 0.9 + held/2
  let vn = 0.9 - held/2
  alter VHP dc = $&vp
  alter VHN dc = $&vn
  tran 0.5n 390n
  let level = 0.5*v(VDD)[0]
  let out = level
  meas tran out find v(CMP_HI) at=385n
  let decision = -1
  if out > 1.6*level
    let decision = 1
  end
  if out < 0.4*level
    let decision = 0
  end
  if decision < 0
    set bad = 1
  end
  if $step = 0
    if decision = 1
      set bad = 1
    end
  end
  if $step = 1
    if decision = 0
      set bad = 1
    end
  end
  if $step > 1
    if decision = 1
      set hi = $held
    end
    if decision = 0
      set lo = $held
    end
  end
  destroy
end
let trip = ($lo + $hi)/2
set trip = "$&trip"
echo "trip point $trip V"

* preset the output with 20 mV in the first decision, then step to 1 mV past the trip point
* for the second one (CKCMP rises about 852 ns in)
set worst = -1
foreach sign 1 -1
  let first = $trip - $sign*0.02
  let second = $trip + $sign*0.001
  let p1 = 0.9 + first/2
  let n1 = 0.9 - first/2
  let p2 = 0.9 + second/2
  let n2 = 0.9 - second/2
  alter @VHP[pwl] = [ 0 $&p1 700n $&p1 701n $&p2 ]
  alter @VHN[pwl] = [ 0 $&n1 700n $&n1 701n $&n2 ]
  tran 0.5n 900n
  let level = 0.5*v(VDD)[0]
  let tck = 0
  let tout = 1
  meas tran tck when v(CKCMP)=$&level rise=2
  if $sign = 1
    meas tran tout when v(CMP_HI)=$&level rise=1 td=$&tck
  else
    meas tran tout when v(CMP_HI)=$&level fall=1 td=$&tck
  end
  let delay = (tout - tck)*1e9
  echo "overdrive $sign mV decides in $&delay ns"
  if delay > $worst
    set worst = "$&delay"
  end
  let iavg = 1
  meas tran iavg avg i(VDDA) from=395n to=895n
  let current = -iavg*1e6
  set current = "$&current"
  destroy
end

let result = $worst
if $bad = 1
  let result = 1e3
end
echo "delay_ns = $&result"
echo "current_ua = $current"
.endc
.end
