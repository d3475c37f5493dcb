Input-referred noise estimate from .noise of each phase
.include $ROOT/spice/sha.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/subadc.sp

* Every phase configuration is a separate copy with its own sources, and only the
* copy selected by STAGE is powered. The control block steps STAGE with alterparam
* and reset, so each operating point is solved alone; the other copies sit at 0 V
* and share no node with it. With every copy powered at once, the operating point
* does not converge. The deck has no save line, since one drops every .noise vector.
.param stage=1

* supplies, references, bias current and switch levels of one copy
* The 200 ohm and 50 ohm source resistors stay noisy, as the real drivers are.
.subckt noise_supplies vdd vrefp vcm vrefn ibias hi lo
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb on=0 phase=1
.param supply={on*vdd}
.param first={phase == 1 ? supply : 0}
.param second={supply - first}
VDD vdd 0 {supply}
IBIAS vdd ibias dc {on*10u}

VREFP vrefp_src 0 {on*1.2}
RREFP vrefp_src vrefp 50
CREFP vrefp 0 10n
VCM vcm_src 0 {on*0.9}
RCM vcm_src vcm 50
CCM vcm 0 10n
VREFN vrefn_src 0 {on*0.6}
RREFN vrefn_src vrefn 50
CREFN vrefn 0 10n

VHI hi_src 0 {supply}
RHI hi_src hi 200
VLO lo_src 0 0
RLO lo_src lo 200

VPH1 ph1_src 0 {first}
RPH1 ph1_src ph1 200
VPH1B ph1b_src 0 {second}
RPH1B ph1b_src ph1b 200
VPH1E ph1e_src 0 {first}
RPH1E ph1e_src ph1e 200
VPH1EB ph1eb_src 0 {second}
RPH1EB ph1eb_src ph1eb 200
VPH2 ph2_src 0 {second}
RPH2 ph2_src ph2 200
VPH2B ph2b_src 0 {first}
RPH2B ph2b_src ph2b 200
VPH2E ph2e_src 0 {second}
RPH2E ph2e_src ph2e 200
VPH2EB ph2eb_src 0 {first}
RPH2EB ph2eb_src ph2eb 200
.ends noise_supplies

* circuit temperature in C, for kT
BTEMP celsius 0 V=temper

* copy a: SHA sampling VIN in phi2
* The 300 ohm source is noisy, so the sampled total is the full kT/C of the network.
XA_SRC a_vdd a_vrefp a_vcm a_vrefn a_ibias a_hi a_lo
+ a_ph1 a_ph1b a_ph1e a_ph1eb a_ph2 a_ph2b a_ph2e a_ph2eb noise_supplies on={stage == 1} phase=2
XA_BIAS a_ibias a_ph1 a_ph2
+ a_sha_vbn a_sha_vbnc a_sha_vbp a_sha_vbpc a_sha_vcmref a_sha_en1 a_sha_en1b a_sha_en2 a_sha_en2b
+ a_mdac_vbn a_mdac_vbnc a_mdac_vbp a_mdac_vbpc a_mdac_vcmref a_mdac_vclamp a_mdac_en1 a_mdac_en1b a_mdac_en2 a_mdac_en2b
+ a_vcmi_sha a_vcmi_mdac a_vdd 0 bias_gen
VA_IN a_vcm a_vin dc 0 ac 1
RA_INP a_vin a_vinp 300
RA_INN a_vcm a_vinn 300
RA_RESP a_vcm a_resp 300
RA_RESN a_vcm a_resn 300
XA a_vinp a_vinn a_resp a_resn a_hi a_vholdp a_vholdn a_vcm a_vcmi_sha
+ a_sha_vbn a_sha_vbnc a_sha_vbp a_sha_vbpc a_sha_vcmref a_sha_en1 a_sha_en1b a_sha_en2 a_sha_en2b
+ a_ph1 a_ph1b a_ph2 a_ph2b a_ph2e a_ph2eb a_vdd a_vdd 0 sha

* Hold each bootstrap capacitor at the supply it was charged to in the previous phase.
* The inductor opens the path above a few mHz, so the capacitor floats in the noise run.
* These sources and inductors, and those of the other copies, are noiseless.
EA_BP a_bpp 0 VOL='V(xa.xcore.bnp) + V(a_vdd)'
LA_BP a_bpp xa.xcore.bpp 1e12
EA_BN a_bpn 0 VOL='V(xa.xcore.bnn) + V(a_vdd)'
LA_BN a_bpn xa.xcore.bpn 1e12

* sampled difference across the two capacitors
EA_Q a_q 0 VOL='V(xa.xcore.ap) - V(xa.sump) - V(xa.xcore.an) + V(xa.sumn)'

* copy b: SHA hold in phi1, with the MDAC sampling and the comparators as load
* The comparators are held reset (CKCMP and RST_N low), so only their input gates
* load the held value.
XB_SRC b_vdd b_vrefp b_vcm b_vrefn b_ibias b_hi b_lo
+ b_ph1 b_ph1b b_ph1e b_ph1eb b_ph2 b_ph2b b_ph2e b_ph2eb noise_supplies on={stage == 2} phase=1
XB_BIAS b_ibias b_ph1 b_ph2
+ b_sha_vbn b_sha_vbnc b_sha_vbp b_sha_vbpc b_sha_vcmref b_sha_en1 b_sha_en1b b_sha_en2 b_sha_en2b
+ b_mdac_vbn b_mdac_vbnc b_mdac_vbp b_mdac_vbpc b_mdac_vcmref b_mdac_vclamp b_mdac_en1 b_mdac_en1b b_mdac_en2 b_mdac_en2b
+ b_vcmi_sha b_vcmi_mdac b_vdd 0 bias_gen
RB_INP b_vcm b_vinp 300
RB_INN b_vcm b_vinn 300
XB b_vinp b_vinn b_resp b_resn b_hi b_vholdp b_vholdn b_vcm b_vcmi_sha
+ b_sha_vbn b_sha_vbnc b_sha_vbp b_sha_vbpc b_sha_vcmref b_sha_en1 b_sha_en1b b_sha_en2 b_sha_en2b
+ b_ph1 b_ph1b b_ph2 b_ph2b b_ph2e b_ph2eb b_vdd b_vdd 0 sha
XBM b_vholdp b_vholdn b_resp b_resn b_vrefp b_vcm b_vrefn b_vcmi_mdac b_lo b_hi b_lo b_hi b_lo b_hi
+ b_mdac_vbn b_mdac_vbnc b_mdac_vbp b_mdac_vbpc b_mdac_vcmref b_mdac_vclamp b_mdac_en1 b_mdac_en1b b_mdac_en2 b_mdac_en2b b_mdac_en1 b_mdac_en1b b_mdac_en2 b_mdac_en2b
+ b_ph1 b_ph1b b_ph1e b_ph1eb b_ph2 b_ph2b b_vdd b_vdd 0 mdac
XBS b_vholdp b_vholdn b_vrefp b_vrefn b_lo b_lo b_cmphi b_cmplo b_vdd 0 subadc

* wire estimates of the analog core on the held value and the residue
* The ground end of one of them is a 0 V source, the input reference of the noise run.
Cw_B_VHOLDP b_vholdp b_probe 15f
VB_PROBE b_probe 0 dc 0 ac 1
Cw_B_VHOLDN b_vholdn 0 15f
Cw_B_RESP b_resp 0 15f
Cw_B_RESN b_resn 0 15f

* Charge alone sets the summing and CMFB nodes in this phase. Each gets a DC path to
* the level that its stored charge implies: the sampled VCM less VCMI_SHA across the
* sampling capacitors, SHA_VCMREF less VCM across the CMFB capacitors.
EB_SP b_sp 0 VOL='V(b_vholdp) - V(b_vcm) + V(b_vcmi_sha)'
LB_SP b_sp xb.sump 1e12
EB_SN b_sn 0 VOL='V(b_vholdn) - V(b_vcm) + V(b_vcmi_sha)'
LB_SN b_sn xb.sumn 1e12
EB_CM b_cm 0 VOL='0.5*(V(b_vholdp) + V(b_vholdn)) + V(b_sha_vcmref) - V(b_vcm)'
LB_CM b_cm xb.cmfb 1e12

* sampled difference across Cs and Cf (equal) of both MDAC sides
EB_Q b_q 0 VOL='0.5*(V(xbm.xcore.bsp) + V(xbm.xcore.bfp)) - V(xbm.sump) - 0.5*(V(xbm.xcore.bsn) + V(xbm.xcore.bfn)) + V(xbm.sumn)'

* copy c: MDAC amplify in phi2 with d = 0, the SHA sampling the residue as load
XC_SRC c_vdd c_vrefp c_vcm c_vrefn c_ibias c_hi c_lo
+ c_ph1 c_ph1b c_ph1e c_ph1eb c_ph2 c_ph2b c_ph2e c_ph2eb noise_supplies on={stage == 3} phase=2
XC_BIAS c_ibias c_ph1 c_ph2
+ c_sha_vbn c_sha_vbnc c_sha_vbp c_sha_vbpc c_sha_vcmref c_sha_en1 c_sha_en1b c_sha_en2 c_sha_en2b
+ c_mdac_vbn c_mdac_vbnc c_mdac_vbp c_mdac_vbpc c_mdac_vcmref c_mdac_vclamp c_mdac_en1 c_mdac_en1b c_mdac_en2 c_mdac_en2b
+ c_vcmi_sha c_vcmi_mdac c_vdd 0 bias_gen
RC_INP c_vcm c_vinp 300
RC_INN c_vcm c_vinn 300
XC c_vholdp c_vholdn c_resp c_resn c_vrefp c_vcm c_vrefn c_vcmi_mdac c_lo c_hi c_hi c_lo c_lo c_hi
+ c_mdac_vbn c_mdac_vbnc c_mdac_vbp c_mdac_vbpc c_mdac_vcmref c_mdac_vclamp c_mdac_en1 c_mdac_en1b c_mdac_en2 c_mdac_en2b c_mdac_en1 c_mdac_en1b c_mdac_en2 c_mdac_en2b
+ c_ph1 c_ph1b c_ph1e c_ph1eb c_ph2 c_ph2b c_vdd c_vdd 0 mdac
XCS c_vinp c_vinn c_resp c_resn c_lo c_vholdp c_vholdn c_vcm c_vcmi_sha
+ c_sha_vbn c_sha_vbnc c_sha_vbp c_sha_vbpc c_sha_vcmref c_sha_en1 c_sha_en1b c_sha_en2 c_sha_en2b
+ c_ph1 c_ph1b c_ph2 c_ph2b c_ph2e c_ph2eb c_vdd c_vdd 0 sha

* wire estimates of the analog core, one returned through the noise input reference
Cw_C_RESP c_resp c_probe 15f
VC_PROBE c_probe 0 dc 0 ac 1
Cw_C_RESN c_resn 0 15f
Cw_C_VHOLDP c_vholdp 0 15f
Cw_C_VHOLDN c_vholdn 0 15f

* DC paths for the charge-set nodes: each summing node at the level that the charge
* of Cs (at VCM for d = 0) and Cf (at the residue) gives it, the sense node at the
* output common mode, as when it was released
EC_SP c_sp 0 VOL='0.5*(V(c_resp) - V(c_vcm)) + V(c_vcmi_mdac)'
LC_SP c_sp xc.sump 1e12
EC_SN c_sn 0 VOL='0.5*(V(c_resn) - V(c_vcm)) + V(c_vcmi_mdac)'
LC_SN c_sn xc.sumn 1e12
EC_CM c_cm 0 VOL='0.5*(V(c_resp) + V(c_resn))'
LC_CM c_cm xc.cms 1e12

* residue difference sampled onto the SHA capacitors
EC_Q c_q 0 VOL='V(xcs.xcore.ap) - V(xcs.sump) - V(xcs.xcore.an) + V(xcs.sumn)'

* copy d: sha_ota open loop in phi1, its pair at VCMI_SHA
XD_SRC d_vdd d_vrefp d_vcm d_vrefn d_ibias d_hi d_lo
+ d_ph1 d_ph1b d_ph1e d_ph1eb d_ph2 d_ph2b d_ph2e d_ph2eb noise_supplies on={stage == 4} phase=1
XD_BIAS d_ibias d_ph1 d_ph2
+ d_sha_vbn d_sha_vbnc d_sha_vbp d_sha_vbpc d_sha_vcmref d_sha_en1 d_sha_en1b d_sha_en2 d_sha_en2b
+ d_mdac_vbn d_mdac_vbnc d_mdac_vbp d_mdac_vbpc d_mdac_vcmref d_mdac_vclamp d_mdac_en1 d_mdac_en1b d_mdac_en2 d_mdac_en2b
+ d_vcmi_sha d_vcmi_mdac d_vdd 0 bias_gen
VD_D d_d 0 dc 0 ac 1
ED_P d_inp 0 VOL='V(d_vcmi_sha) + 0.5*V(d_d)'
ED_N d_inn 0 VOL='V(d_vcmi_sha) - 0.5*V(d_d)'
XD d_inp d_inn d_outp d_outn d_cmfb d_cmfb d_sha_vbn d_sha_vbnc d_sha_vbp d_sha_vbpc d_sha_vcmref
+ d_sha_en1 d_sha_en1b d_sha_en2 d_sha_en2b d_vcm d_ph2 d_ph2b d_vdd 0 sha_ota
CD_P d_outp 0 1.4p
CD_N d_outn 0 1.4p
ED_CM d_cm 0 VOL='0.5*(V(d_outp) + V(d_outn)) + V(d_sha_vcmref) - V(d_vcm)'
LD_CM d_cm d_cmfb 1e12

* copy e: mdac_ota open loop in phi2, its pair at VCMI_MDAC
XE_SRC e_vdd e_vrefp e_vcm e_vrefn e_ibias e_hi e_lo
+ e_ph1 e_ph1b e_ph1e e_ph1eb e_ph2 e_ph2b e_ph2e e_ph2eb noise_supplies on={stage == 5} phase=2
XE_BIAS e_ibias e_ph1 e_ph2
+ e_sha_vbn e_sha_vbnc e_sha_vbp e_sha_vbpc e_sha_vcmref e_sha_en1 e_sha_en1b e_sha_en2 e_sha_en2b
+ e_mdac_vbn e_mdac_vbnc e_mdac_vbp e_mdac_vbpc e_mdac_vcmref e_mdac_vclamp e_mdac_en1 e_mdac_en1b e_mdac_en2 e_mdac_en2b
+ e_vcmi_sha e_vcmi_mdac e_vdd 0 bias_gen
VE_D e_d 0 dc 0 ac 1
EE_P e_inp 0 VOL='V(e_vcmi_mdac) + 0.5*V(e_d)'
EE_N e_inn 0 VOL='V(e_vcmi_mdac) - 0.5*V(e_d)'
XE e_inp e_inn e_outp e_outn e_cms e_cms e_mdac_vbn e_mdac_vbnc e_mdac_vbp e_mdac_vbpc e_mdac_vcmref e_mdac_vclamp
+ e_mdac_en1 e_mdac_en1b e_mdac_en2 e_mdac_en2b e_mdac_en1 e_mdac_en1b e_mdac_en2 e_mdac_en2b e_vcm e_vdd 0 mdac_ota
CE_P e_outp 0 1.7p
CE_N e_outn 0 1.7p
EE_CM e_cm 0 VOL='0.5*(V(e_outp) + V(e_outn))'
LE_CM e_cm e_cms 1e12

* Start the outputs of the live copy at VCM. At ff the SHA hold copy finds no
* operating point from 0 V, because the floating bootstrap nodes of the unpowered
* SHA sampling copy stall gmin stepping.
.nodeset v(b_vholdp)={0.9*(stage == 2)} v(b_vholdn)={0.9*(stage == 2)}
.nodeset v(c_resp)={0.9*(stage == 3)} v(c_resn)={0.9*(stage == 3)}
.nodeset v(d_outp)={0.9*(stage == 4)} v(d_outn)={0.9*(stage == 4)}
* Start the SHA OTA copy's reference and CMFB node near their level (0.84 V at tt) too:
* from 0 V the solver settles on a false point with SHA_VCMREF at -0.8 V, which the
* folding-node hold devices reach.
.nodeset v(d_sha_vcmref)={0.85*(stage == 4)} v(d_cmfb)={0.85*(stage == 4)}
.nodeset v(e_outp)={0.9*(stage == 5)} v(e_outn)={0.9*(stage == 5)}

* copy p: one poly resistor, driven by a current with no DC part
IP 0 p_top dc 0 ac 1
XP p_top 0 0 sky130_fd_pr__res_high_po w=1 l=20

.control
set noaskquit
set sqrnoise
set nlvt = msky130_fd_pr__nfet_01v8_lvt
set plvt = msky130_fd_pr__pfet_01v8_lvt
set nstd = msky130_fd_pr__nfet_01v8
setplot const

* Results start from sentinels in the constant plot, because a failed analysis
* leaves no vector and a failed let keeps the old value.
let boltzmann = 1.380649e-23
let failures = 0
let negative = 0
let missing = 0
let part = -1
let kt = -1
let switch_error = -1
let poly_noise_ratio = -1
let sha_sample_power = -1
let hold_phase_power = -1
let amplify_phase_power = -1
let residue_sample_power = 0
let top_a = 100
let top_b = 100
let top_c = 100
let balance_b = 1
let level_b = 1
let balance_c = 1
let level_c = 1
let balance_d = 1
let level_d = 1
let balance_e = 1
let level_e = 1
let gm_sha = -1
let gm_mdac = -1
let gamma_sha = -1
let gamma_mdac = -1

* stage 1: SHA sampling VIN, and the poly resistor
echo "stage 1, SHA sampling and poly resistor"
op
let const.kt = boltzmann*(v(celsius) + 273.15)
let const.switch_error = abs(v(xa.xcore.ap) - v(a_vinp)) + abs(v(xa.xcore.an) - v(a_vinn)) + abs(v(xa.sump) - v(a_vcmi_sha)) + abs(v(xa.sumn) - v(a_vcmi_sha))

* Check that the kit's poly resistor is noisy. The product of output and input
* densities is (4kT)^2 for any resistance, so no DC value is needed.
noise v(p_top) ip dec 10 100 10k
setplot previous
let const.poly_noise_ratio = mean(sqrt(onoise_spectrum*inoise_spectrum))/(4*kt)

* Gate drivers and the input source reach the capacitor plates through junction and
* overlap capacitance, which leaves a slow tail past 10 GHz. The band runs to 10 THz,
* where that tail has died away, and its top decade must hold under 2 % of the power.
noise v(a_q) va_in dec 20 1 10t 1
let const.sha_sample_power = onoise_total
foreach dev xbps.$nstd xbns.$nstd xbtp.$nstd xbtn.$nstd
  let const.part = -1
  let const.part = onoise_total.m.xa.xcore.{$dev}
  if part = -1
    let const.missing = missing + 1
  else
    if part <= 0
      let const.negative = negative + 1
    end
  end
end
setplot previous
let last = length(onoise_spectrum) - 1
let density = onoise_spectrum[last-20,last]
let freq = real(frequency[last-20,last])
let const.top_a = 100*20*mean(0.5*(density[0,19] + density[1,20])*(freq[1,20] - freq[0,19]))/sha_sample_power

* stage 2: SHA hold with the MDAC sampling
echo "stage 2, SHA hold and MDAC sampling"
alterparam stage=2
reset
op
let const.balance_b = abs(v(b_vholdp) - v(b_vholdn))
let const.level_b = abs(0.5*(v(b_vholdp) + v(b_vholdn)) - v(b_vcm))

* The MDAC core runs from its extracted netlist, whose devices carry no schematic
* names, so the phase is one term: the SHA's hold noise and the MDAC's own sampling
* noise, both as the MDAC samples them.
noise v(b_q) vb_probe dec 20 1 10t 1
let const.hold_phase_power = onoise_total
foreach dev xfpn.$nlvt xfnn.$nlvt xfpp.$plvt xfnp.$plvt
  let const.part = -1
  let const.part = onoise_total.m.xb.xcore.{$dev}
  if part = -1
    let const.missing = missing + 1
  else
    if part <= 0
      let const.negative = negative + 1
    end
  end
end
setplot previous
let last = length(onoise_spectrum) - 1
let density = onoise_spectrum[last-20,last]
let freq = real(frequency[last-20,last])
let const.top_b = 100*20*mean(0.5*(density[0,19] + density[1,20])*(freq[1,20] - freq[0,19]))/hold_phase_power

* stage 3: MDAC amplify with the SHA sampling the residue
echo "stage 3, MDAC amplify"
alterparam stage=3
reset
op
let const.balance_c = abs(v(c_resp) - v(c_resn))
let const.level_c = abs(0.5*(v(c_resp) + v(c_resn)) - v(c_vcm))

* The SHA's own switches sample the residue for the next cycle, so they leave this term.
noise v(c_q) vc_probe dec 20 1 10t 1
let const.amplify_phase_power = onoise_total
foreach dev xrspn.$nlvt xrsnn.$nlvt xrspp.$plvt xrsnp.$plvt xbtp.$nstd xbtn.$nstd
  let const.part = -1
  let const.part = onoise_total.m.xcs.xcore.{$dev}
  if part = -1
    let const.missing = missing + 1
  else
    let const.residue_sample_power = residue_sample_power + part
    if part <= 0
      let const.negative = negative + 1
    end
  end
end
setplot previous
let last = length(onoise_spectrum) - 1
let density = onoise_spectrum[last-20,last]
let freq = real(frequency[last-20,last])
let const.top_c = 100*20*mean(0.5*(density[0,19] + density[1,20])*(freq[1,20] - freq[0,19]))/amplify_phase_power

* Stages 4 and 5 give gamma = S gm/(4 k T), with S the white input-referred density
* of the whole OTA per input device (half its differential density) and gm that of
* one input device. Flicker noise still holds half the density near 1 MHz, so the
* white level comes from three densities a factor 3.16 apart, with the flicker part
* taken as a power law: S = (S1 S3 - S2^2)/(S1 + S3 - 2 S2).
echo "stage 4, sha_ota open loop"
alterparam stage=4
reset
op
let const.balance_d = abs(v(d_outp) - v(d_outn))
let const.level_d = abs(0.5*(v(d_outp) + v(d_outn)) - v(d_vcm))
let const.gm_sha = @m.xd.xinp.msky130_fd_pr__pfet_01v8[gm]
noise v(d_outp, d_outn) vd_d dec 2 316.2k 3.163meg
setplot previous
let s1 = inoise_spectrum[0]
let s2 = inoise_spectrum[1]
let s3 = inoise_spectrum[2]
let white = s3
if s1 + s3 - 2*s2 > 0.01*s3
  let white = (s1*s3 - s2^2)/(s1 + s3 - 2*s2)
end
if white > s3
  let white = s3
end
let const.gamma_sha = 0.5*white*gm_sha/(4*kt)

echo "stage 5, mdac_ota open loop"
alterparam stage=5
reset
op
let const.balance_e = abs(v(e_outp) - v(e_outn))
let const.level_e = abs(0.5*(v(e_outp) + v(e_outn)) - v(e_vcm))
let const.gm_mdac = @m.xe.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
noise v(e_outp, e_outn) ve_d dec 2 316.2k 3.163meg
setplot previous
let s1 = inoise_spectrum[0]
let s2 = inoise_spectrum[1]
let s3 = inoise_spectrum[2]
let white = s3
if s1 + s3 - 2*s2 > 0.01*s3
  let white = (s1*s3 - s2^2)/(s1 + s3 - 2*s2)
end
if white > s3
  let white = s3
end
let const.gamma_mdac = 0.5*white*gm_mdac/(4*kt)
setplot const

* checks; any failure voids the run
if abs(poly_noise_ratio - 1) > 0.2
  echo "poly resistor check failed, its noise is $&poly_noise_ratio of 4kTR"
  let failures = failures + 1
end
if switch_error > 5e-3 | switch_error < 0
  echo "stage 1 operating point failed, sampling switches off by $&switch_error V"
  let failures = failures + 1
end
if balance_b > 0.01 | balance_c > 0.01 | balance_d > 0.01 | balance_e > 0.01
  echo "operating point failed, outputs apart by $&balance_b $&balance_c $&balance_d $&balance_e V"
  let failures = failures + 1
end
if level_b > 0.1 | level_c > 0.1 | level_d > 0.1 | level_e > 0.1
  echo "operating point failed, output levels off VCM by $&level_b $&level_c $&level_d $&level_e V"
  let failures = failures + 1
end
let top_decade_pct = top_a
if top_b > top_decade_pct
  let top_decade_pct = top_b
end
if top_c > top_decade_pct
  let top_decade_pct = top_c
end
if top_decade_pct > 2 | top_decade_pct < 0
  echo "band check failed, the top decade holds $&top_a $&top_b $&top_c % of the noise"
  let failures = failures + 1
end
if missing > 0
  echo "switch check failed, $&missing switch contributions not found"
  let failures = failures + 1
end
if negative > 0
  echo "switch check failed, $&negative switches give negative noise"
  let failures = failures + 1
end
if sha_sample_power <= 0 | hold_phase_power <= 0 | amplify_phase_power <= residue_sample_power
  echo "noise run failed, a phase gave no noise"
  let failures = failures + 1
end
if gm_sha <= 0 | gm_mdac <= 0 | gamma_sha <= 0 | gamma_mdac <= 0
  echo "open-loop run failed, no gm or white input noise"
  let failures = failures + 1
end

* input-referred terms of the first cycle; the amplify term is halved to the MDAC input
let sha_sample_uv = 1e6*sqrt(sha_sample_power)
let hold_phase_uv = 1e6*sqrt(hold_phase_power)
let mdac_amp_uv = 0.5e6*sqrt(abs(amplify_phase_power - residue_sample_power))

* Cycles 2 to 10 add a third of the first cycle's power.
let input_estimate_uv = sqrt(4/3*(sha_sample_uv^2 + hold_phase_uv^2 + mdac_amp_uv^2))
echo "sha_sample_uv = $&sha_sample_uv"
echo "hold_phase_uv = $&hold_phase_uv"
echo "mdac_amp_uv = $&mdac_amp_uv"
echo "gamma_sha = $&gamma_sha"
echo "gamma_mdac = $&gamma_mdac"
echo "top_decade_pct = $&top_decade_pct"
echo "negative_switches = $&negative"
echo "poly_noise_ratio = $&poly_noise_ratio"
echo "input_estimate_uv = $&input_estimate_uv"

if failures > 0
  echo "$&failures checks failed"
  quit 1
end
.endc
.end
