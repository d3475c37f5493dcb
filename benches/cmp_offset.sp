Comparator offset at the upper threshold

.include $ROOT/spice/subadc.sp

* supplies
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

* held value, set for each decision, from 300 ohm and the 1.4 pF SHA load
VHP HPS VSS 0.975
VHN HNS VSS 0.825
RHP HPS VHOLDP 300
RHN HNS VHOLDN 300
XHP VHOLDP VSS sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XHN VHOLDN VSS sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
RRST VDDA RST_N 1k

XSUB VHOLDP VHOLDN VREFP VREFN CKCMP RST_N CMP_HI CMP_LO VDDA VSS subadc

* decoder and logic loads
XDEC CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDDA VSS dac_decode
XBH CMP_HI VSS VSS VDDA VDDA BHO sky130_fd_sc_hd__buf_2
XBL CMP_LO VSS VSS VDDA VDDA BLO sky130_fd_sc_hd__buf_2

.save v(VDD) v(CMP_HI)

.control
set noaskquit
* Latched decisions need the tighter tolerance: at the default one the integrator
* can flip a resolved latch and move the trip point by tens of mV.
option method=gear reltol=1e-4

* The trip point is found by bisection over single decisions, each the first one after
* the clock starts (CKCMP rises about 352 ns in), because a slow ramp at this tolerance
* runs for minutes in each mismatch sample. Both ends of the 128 mV window are checked first.
set lo = 0.086
set hi = 0.214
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
  echo "held $held V decides $&decision"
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

let offset = (($lo + $hi)/2 - 0.15)*1e3
if $bad = 1
  let offset = 1e3
end
echo "offset_mv = $&offset"
.endc
.end
