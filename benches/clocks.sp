Clock generator phases, gaps and current

* supplies, the comparators apart so the supply current is the clock generator alone
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VSS VSS 0 0

* 2 MHz clock through 200 ohm with 1 ns edges
VCLK CLKS VSS PULSE(0 {vdd} 100n 1n 1n 249n 500n)
RCLK CLKS CLK 200

XDUT CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKCMP VDD VSS clockgen

* switch-line loads
XL1 PH1 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL2 PH1B VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL3 PH2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL4 PH2B VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XL5 PH1E VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XL6 PH1EB VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XL7 PH2E VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XL8 PH2EB VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* two comparators and the sub-ADC clock wire on the comparator clock
VIN INPS VSS 0.95
RIN INPS IN 300
VREF REFS VSS 0.85
RREF REFS REF 300
CW CKCMP VSS 5f
RRST VDDC RST_N 1k
XCMP1 IN REF REF IN CKCMP RST_N CMPO1 VDDC VSS comparator
XCMP2 IN REF IN REF CKCMP RST_N CMPO2 VDDC VSS comparator

.save v(VDD) v(CLK) v(PH1) v(PH1B) v(PH1E) v(PH1EB) v(PH2) v(PH2B) v(PH2E) v(PH2EB) v(CKCMP) i(VDD)

.control
set noaskquit
tran 0.1n 2.1u
let half = 0.5*v(VDD)[0]
if half < 0.5
  echo "supply below range, half = $&half"
  quit 1
end

* collect the edges of cycles 2 to 4
let gapmin = 1e3
let gapmax = -1e3
let earlymin = 1e3
let earlymax = -1e3
let leadmin = 1e3
let delaysum = 0
let skewmax = 0
let n = 0
foreach k 2 3 4
  let t1f = -1e3
  let t2r = 1e3
  let t2f = -1e3
  let t1r = 1e3
  let te1f = 1e3
  let te2f = 1e3
  let tckr = -1e3
  let tb1f = 1e3
  let tb2f = 1e3
  let tb1r = 1e3
  let tb2r = 1e3
  let tc1f = 1e3
  let tc2f = 1e3
  let tc1r = 1e3
  let tc2r = 1e3
  let te1r = 1e3
  let te2r = 1e3
  meas tran t1f when v(PH1)=$&half fall=$k
  meas tran t2r when v(PH2)=$&half rise=$k
  meas tran t2f when v(PH2)=$&half fall=$k
  meas tran t1r when v(PH1)=$&half rise=$k
  meas tran te1f when v(PH1E)=$&half fall=$k
  meas tran te2f when v(PH2E)=$&half fall=$k
  meas tran tckr when v(CKCMP)=$&half rise=$k
  meas tran tb1f when v(PH1B)=$&half rise=$k
  meas tran tb2f when v(PH2B)=$&half rise=$k
  meas tran tb1r when v(PH1B)=$&half fall=$k
  meas tran tb2r when v(PH2B)=$&half fall=$k
  meas tran te1r when v(PH1E)=$&half rise=$k
  meas tran te2r when v(PH2E)=$&half rise=$k
  meas tran tc1f when v(PH1EB)=$&half rise=$k
  meas tran tc2f when v(PH2EB)=$&half rise=$k
  meas tran tc1r when v(PH1EB)=$&half fall=$k
  meas tran tc2r when v(PH2EB)=$&half fall=$k
  let gap1 = (t2r - t1f)*1e9
  let gap2 = (t1r - t2f)*1e9
  let early1 = (t1f - te1f)*1e9
  let early2 = (t2f - te2f)*1e9
  let lead = (t1f - tckr)*1e9
  let delay = (tckr - te1f)*1e9
  let skew1 = abs(tb1f - t1f)*1e9
  let skew2 = abs(tb2f - t2f)*1e9
  let skew3 = abs(tb1r - t1r)*1e9
  let skew4 = abs(tb2r - t2r)*1e9
  let skew5 = abs(tc1f - te1f)*1e9
  let skew6 = abs(tc2f - te2f)*1e9
  let skew7 = abs(tc1r - te1r)*1e9
  let skew8 = abs(tc2r - te2r)*1e9
  if gap1 < gapmin
    let gapmin = gap1
  end
  if gap2 < gapmin
    let gapmin = gap2
  end
  if gap1 > gapmax
    let gapmax = gap1
  end
  if gap2 > gapmax
    let gapmax = gap2
  end
  if early1 < earlymin
    let earlymin = early1
  end
  if early2 < earlymin
    let earlymin = early2
  end
  if early1 > earlymax
    let earlymax = early1
  end
  if early2 > earlymax
    let earlymax = early2
  end
  if lead < leadmin
    let leadmin = lead
  end
  if skew1 > skewmax
    let skewmax = skew1
  end
  if skew2 > skewmax
    let skewmax = skew2
  end
  if skew3 > skewmax
    let skewmax = skew3
  end
  if skew4 > skewmax
    let skewmax = skew4
  end
  if skew5 > skewmax
    let skewmax = skew5
  end
  if skew6 > skewmax
    let skewmax = skew6
  end
  if skew7 > skewmax
    let skewmax = skew7
  end
  if skew8 > skewmax
    let skewmax = skew8
  end
  let delaysum = delaysum + delay
  let n = n + 1
end
let delaymean = delaysum/n

* average supply current over three whole cycles
let iavg = 1e3
meas tran iavg avg i(VDD) from=500n to=2u
let current = -iavg*1e6

echo "gap_min_ns = $&gapmin"
echo "gap_max_ns = $&gapmax"
echo "early_min_ns = $&earlymin"
echo "early_max_ns = $&earlymax"
echo "ckcmp_lead_ns = $&leadmin"
echo "ckcmp_delay_ns = $&delaymean"
echo "skew_max_ns = $&skewmax"
echo "current_ua = $&current"
.endc
.end
