SHA tracking of a near-Nyquist sine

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

* -0.5 dBFS sine, 0.566 V differential peak, 93.75 kHz: 3 cycles in 64 samples at 2 MS/s
VINP vinp_src 0 SIN(0.9 0.283 93.75k 0 0 0)
VINN vinn_src 0 SIN(0.9 0.283 93.75k 0 0 180)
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
save v(vholdp) v(vholdn) v(ph1e) v(vdd)
tran 0.1n 34260n 0 1n

* Read the held value of samples 4 to 67 (cycles 0 to 3 warm up the bias lines) 0.5 ns before
* PH1E falls through 90 % of VDD, while the MDAC bottom-plate switch is still on. A missing
* edge leaves the record short, and the post script then fails on it.
let hold_diff = v(vholdp) - v(vholdn)
let vedge = 0.9*v(vdd)[0]
echo "count 64" > sha_track.txt
let index = 0
while index < 64
  let after = (index + 4)*500n + 600n
  let thold = -1
  meas tran thold when v(ph1e)=$&vedge fall=1 td=$&after
  let vheld = 1000
  if thold > 0
    let tread = thold - 0.5n
    meas tran vheld find hold_diff at=$&tread
  end
  if vheld < 100
    echo "$&index $&vheld" >> sha_track.txt
  end
  let index = index + 1
end
echo "sha_track: wrote the held values of samples 4 to 67"
.endc
.end
