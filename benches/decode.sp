DAC decoder controls over all four comparator states

* supplies, the decoder apart for its own current
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VSS VSS 0 0

* 2 MHz clock through 200 ohm with 1 ns edges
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
* comparator clock inputs
CCK CKCMP VSS 20f

* digits: (HI, LO) = 11 01 00 10 11 00 10 01 11, set in phi1 and captured when PH1 falls,
* so they change between PH1 falling and PH2 rising as the comparators' do
VHI DHIS VSS PWL(0 {1*vdd} 699.5n {1*vdd} 700.5n {0*vdd} 1199.5n {0*vdd} 1200.5n {0*vdd} 1699.5n {0*vdd} 1700.5n {1*vdd} 2199.5n {1*vdd} 2200.5n {1*vdd} 2699.5n {1*vdd} 2700.5n {0*vdd} 3199.5n {0*vdd} 3200.5n {1*vdd} 3699.5n {1*vdd} 3700.5n {0*vdd} 4199.5n {0*vdd} 4200.5n {1*vdd})
VLO DLOS VSS PWL(0 {1*vdd} 699.5n {1*vdd} 700.5n {1*vdd} 1199.5n {1*vdd} 1200.5n {0*vdd} 1699.5n {0*vdd} 1700.5n {0*vdd} 2199.5n {0*vdd} 2200.5n {1*vdd} 2699.5n {1*vdd} 2700.5n {0*vdd} 3199.5n {0*vdd} 3200.5n {0*vdd} 3699.5n {0*vdd} 3700.5n {1*vdd} 4199.5n {1*vdd} 4200.5n {1*vdd})
RHI DHIS DHI 300
RLO DLOS DLO 300
XFHI PH1B DHI VSS VSS VDD VDD CMP_HI sky130_fd_sc_hd__dfxtp_1
XFLO PH1B DLO VSS VSS VDD VDD CMP_LO sky130_fd_sc_hd__dfxtp_1

XDUT CMP_HI CMP_LO PH2 PH2B DP DPB DZ DZB DM DMB VDDD VSS dac_decode

* two LVT transmission gates on each control
XC1 DP VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2 DPB VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC3 DZ VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC4 DZB VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC5 DM VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC6 DMB VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

.save v(VDD) v(PH2) v(CMP_HI) v(CMP_LO) v(DP) v(DPB) v(DZ) v(DZB) v(DM) v(DMB) i(VDDD)

.control
set noaskquit
tran 0.1n 4.8u
let vd = v(VDD)[0]
let half = 0.5*vd
let hi = 0.9*vd
let lo = 0.1*vd
compose exp_p values 1 0 0 0 1 0 0 0 1
compose exp_z values 0 1 0 1 0 0 1 1 0
compose exp_m values 0 0 1 0 0 1 0 0 0

* sample every line at mid-phi2 and at mid-phi1 of the next cycle
let wrong = 0
let samples = 0
let n = 0
while n < 9
  let tmid2 = 475e-9 + 500e-9*n
  let tmid1 = 725e-9 + 500e-9*n
  let ep = exp_p[$&n]
  let ez = exp_z[$&n]
  let em = exp_m[$&n]
  foreach k 1 2 3
    if $k = 1
      set tl = dp
      set bl = dpb
      let want = ep
    end
    if $k = 2
      set tl = dz
      set bl = dzb
      let want = ez
    end
    if $k = 3
      set tl = dm
      set bl = dmb
      let want = em
    end
    let s2 = half
    let s2b = half
    let s1 = half
    let s1b = half
    meas tran s2 find v($tl) at=$&tmid2
    meas tran s2b find v($bl) at=$&tmid2
    meas tran s1 find v($tl) at=$&tmid1
    meas tran s1b find v($bl) at=$&tmid1
    if want > 0.5
      if s2 < hi
        let wrong = wrong + 1
      end
      if s2b > lo
        let wrong = wrong + 1
      end
    else
      if s2 > lo
        let wrong = wrong + 1
      end
      if s2b < hi
        let wrong = wrong + 1
      end
    end
    if s1 > lo
      let wrong = wrong + 1
    end
    if s1b < hi
      let wrong = wrong + 1
    end
    let samples = samples + 4
  end
  let n = n + 1
end

* count the cycles in which two controls are above VDD/2 at once
let both = (v(dp) gt half)*(v(dz) gt half) + (v(dp) gt half)*(v(dm) gt half) + (v(dz) gt half)*(v(dm) gt half)
let overlaps = 0
let n = 0
while n < 9
  let inside = (time ge (350e-9 + 500e-9*n)) * (time lt (850e-9 + 500e-9*n))
  if vecmax(both*inside) > 0
    let overlaps = overlaps + 1
  end
  let n = n + 1
end
if samples < 108
  let wrong = 1e3
end

let iavg = 1e3
meas tran iavg avg i(VDDD) from=350n to=4.35u
let current = -iavg*1e6

echo "samples = $&samples"
echo "overlaps = $&overlaps"
let total = wrong + overlaps
echo "wrong_controls = $&total"
echo "current_ua = $&current"
.endc
.end
