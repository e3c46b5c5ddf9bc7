capwidth noise: RMS pulse-width jitter, an estimate from .noise
* ------------------------------------------------------------------------------------------------
* noise.sp  pulse-width jitter from .noise in each steering state
* ------------------------------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
* an estimate from .noise in the three static steering states, A (CK = 1, SIM = 1), B (CK = 0,
* SIM = 1) and C (CK = 0, SIM = 0), weighted by their share of the period at mid-scale
* (tau = 13.75 us: A 0.5, B 0.275, C 0.225).
*
* Three circuits share the supply and nothing else:
*   core     ca_core with bias and stmux, CX = 0.335 pF and CR = 0.19 pF on a still VS, 1 pF on
*            each pin, IM and Iped from bench sinks set to the IM path's own operating currents.
*            A noiseless 100 kOhm across CI reads the CI current noise as a voltage.
*   IM path  mdac and pdac at GT = 8, OT = 16 from a bench Iramp of 99 nA, each output held at
*            0.48 V through a noiseless 100 kOhm.
*   comp     the comparator with its inputs from sources at the core's output common mode.
*
* Chopping. The inputs (bias sinks and return sources, common-gate device and booster) sit before
* MODn, and the mirror and output-sink units swap at each CK edge, so their flicker is moved to CK
* and its odd harmonics, where the period's integration nulls it. Their devices are renumbered in
* the extracted core, so the core's flicker is not split by name: the core's spectrum is held flat
* below 2 kHz at its value there (about ten times the chopped groups' flicker corner of 200 to
* 300 Hz, and far below the input loop's roll-off). A per-device .noise summary of the schematic
* at tt (state A, averaged over 10 Hz to 20 kHz) put the core's unchopped flicker (cascodes, CMFB,
* bias lines, swap and steering switches) near 2e-30 A2/Hz input-referred, against about 7e-26 in
* all, so the flattening drops nothing that counts. The IM path (mdac, pdac) is not chopped and
* keeps its flicker from 10 Hz, taken from its own circuit, so the core's flattening cannot touch
* it. The ramp's currents are the bench's: dI is steered to both sides in turn and its slow noise
* cancels, and Iramp's own noise is not counted.
*
* Each spectrum is referred to the inputs (gain 1/2) and weighted by sinc^2(pi f T) from 10 Hz to
* 200 kHz, the transfer of one period's integration, so that S_in = 2T int(S sinc^2) is the
* density of an equal white noise and sigma_ca = 1/2 sqrt(S_in T/2) / IM with IM read from mdac.
*
* The comparator adds sqrt(2/(1 + r)) sigma_v / sB, with sigma_v its input-referred noise at the
* preamplifier's outputs from 10 Hz to 1 MHz, vd held 5 mV off centre (outside the hysteresis,
* so the latch sits in one stable state), r = (dI - IM)/(dI + IM) at dC = 0, and sB phase B's
* slope read from a short transient of the same core after EQ releases CI (state B, still VS,
* which is dC = 0).
*
* The summing nodes' voltage noise v_n moves charge C_S v_n through the pins. MODn demodulates
* it from CK's odd harmonics, which gives 16 f_CK C_S^2 v_n^2 of input-referred current noise a
* pin, with v_n integrated from 10 kHz to 10 MHz. C_S counts the pin, the sensor and the stmux
* plate on that pin; the 5 pF pin case is run and printed beside it.

.param vdd=1.8
.param ckv=1
.param simv=1
.param eqv=0
.param rload=100k
.param cpin=1p
.include ../spice/ca_core.spice

vdd vdd 0 {vdd}

* ---- steering ----
vck   ck   0 dc {ckv*vdd} ac 1
vckb  ckb  0 {(1-ckv)*vdd}
vsim  sim  0 {simv*vdd}
vsimb simb 0 {(1-simv)*vdd}
veq   eq   0 pwl(0 {eqv*vdd} 1u {eqv*vdd} 1.02u 0)
veqb  eqb  0 pwl(0 {(1-eqv)*vdd} 1u {(1-eqv)*vdd} 1.02u {vdd})

* ---- core ----
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iidi  idi  0 25n
iim   im   0 9.9n
iiped iped 0 4n
vvs vsint 0 1.2
xst vdd 0 0 ck vsint vsint vs vt inx inr stmux
xcore vdd 0 ck ckb sim simb eq eqb inx inr idi im iped ibca ibcm outp outn ca_core
rl outp outn {rload} noisy=0
csx vs inx 0.335p
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 {cpin}
cpr inr 0 {cpin}

* ---- IM path ----
iirm vdd irm 99n
xmdac vdd 0 irm 0 0 0 vdd im2 imu mdac
xpdac vdd 0 imu 0 0 0 0 vdd iped2 pdac
rim2  im2   imb  100k noisy=0
rped2 iped2 pedb 100k noisy=0
vimb  imb   0 0.48
vpedb pedb  0 0.48

* ---- comparator ----
xcmp vdd 0 cinp cinn ibk q comp
vcinn cinn 0 0.7
vcinp cinp cinn dc 5m ac 1
cq q 0 10f

.control
set sqrnoise
set tper = 50e-6

* ---- IM path currents ----
op
let imv = -i(vimb)
let ipv = -i(vpedb)
if imv < 1e-9
  echo "error: no IM from mdac"
  quit 1
end
set imv = "$&imv"
set ipv = "$&ipv"

* ---- IM path noise (not chopped, flicker from 10 Hz) ----
* Iped reaches CI in A only, with the sign opposite to IM's; both come from one unit line.
noise v(im2, iped2) vck dec 20 10 200k
setplot noise1
let x = pi*frequency*$tper
let sinc2w = (sin(x)/x)^2
let s = onoise_spectrum/1e10*sinc2w
let si = integ(s)
let s_im_a = 2*$tper*si[length(si)-1]
set s_im_a = "$&s_im_a"
noise v(im2) vck dec 20 10 200k
setplot noise3
let x = pi*frequency*$tper
let sinc2w = (sin(x)/x)^2
let s = onoise_spectrum/1e10*sinc2w
let si = integ(s)
let s_im_bc = 2*$tper*si[length(si)-1]
set s_im_bc = "$&s_im_bc"

* ---- core in each state ----
* CI current = v/rload, input-referred x2; flat below 2 kHz (chopped flicker)
foreach np 5 7 9
  if $np = 5
    alterparam ckv = 1
    alterparam simv = 1
  end
  if $np = 7
    alterparam ckv = 0
    alterparam simv = 1
  end
  if $np = 9
    alterparam ckv = 0
    alterparam simv = 0
  end
  reset
  alter iim dc = $imv
  alter iiped dc = $ipv
  noise v(outp,outn) vck dec 20 10 200k
  setplot noise$np
  let sw = onoise_spectrum[46]
  let x = pi*frequency*$tper
  let sinc2w = (sin(x)/x)^2
  let hi = frequency gt 1990
  let sraw = onoise_spectrum*4/1e10
  let sflat = (hi*onoise_spectrum + (1 - hi)*sw)*4/1e10
  let si = integ(sraw*sinc2w)
  let sr = 2*$tper*si[length(si)-1]
  let si = integ(sflat*sinc2w)
  let sf = 2*$tper*si[length(si)-1]
  set sraw_$np = "$&sr"
  set score_$np = "$&sf"
end
let s_a = $score_5 + $s_im_a
let s_b = $score_7 + $s_im_bc
let s_c = $score_9 + $s_im_bc
let savg = 0.5*s_a + 0.275*s_b + 0.225*s_c
let sigca = 0.5*sqrt(savg*$tper/2)/$imv
set sigca = "$&sigca"
set sin_a = "$&s_a"
set sin_b = "$&s_b"
set sin_c = "$&s_c"
set sin_avg = "$&savg"

* ---- summing-node noise on the pins ----
* state A, pins 1 pF and then 5 pF
alterparam ckv = 1
alterparam simv = 1
alterparam cpin = 1p
reset
alter iim dc = $imv
alter iiped dc = $ipv
noise v(inx) vck dec 20 10k 10meg
let vnx1 = onoise_total
set vnx1 = "$&vnx1"
noise v(inr) vck dec 20 10k 10meg
let vnr1 = onoise_total
set vnr1 = "$&vnr1"
alterparam cpin = 5p
reset
alter iim dc = $imv
alter iiped dc = $ipv
noise v(inx) vck dec 20 10k 10meg
let vnx5 = onoise_total
set vnx5 = "$&vnx5"
noise v(inr) vck dec 20 10k 10meg
let vnr5 = onoise_total
set vnr5 = "$&vnr5"
let csx1 = 0.335e-12 + 1e-12 + 0.29e-12
let csr1 = 0.19e-12 + 1e-12 + 0.19e-12
let csx5 = 0.335e-12 + 5e-12 + 0.29e-12
let csr5 = 0.19e-12 + 5e-12 + 0.19e-12
let sen1 = 16/$tper*(csx1^2*$vnx1 + csr1^2*$vnr1)
let sen5 = 16/$tper*(csx5^2*$vnx5 + csr5^2*$vnr5)
let sigen1 = 0.5*sqrt(sen1*$tper/2)/$imv
let sigen5 = 0.5*sqrt(sen5*$tper/2)/$imv
set sen1 = "$&sen1"
set sen5 = "$&sen5"
set sigen1 = "$&sigen1"
set sigen5 = "$&sigen5"

* ---- phase B slope ----
* EQ holds CI shorted to 1 us; vd then falls at 1/2 (dI + IM) / C
alterparam cpin = 1p
alterparam ckv = 0
alterparam simv = 1
alterparam eqv = 1
alterparam rload = 1e15
reset
alter iim dc = $imv
alter iiped dc = $ipv
save outp outn
tran 10n 8u
let vd = v(outp) - v(outn)
let vd3 = 0
let vd5 = 0
let vd7 = 0
meas tran vd3 find vd at=3u
meas tran vd5 find vd at=5u
meas tran vd7 find vd at=7u
let sb = (vd3 - vd7)/4u
let sb_early = (vd3 - vd5)/2u
let sb_late = (vd5 - vd7)/2u
meas tran vcmp avg v(outp) from=3u to=7u
meas tran vcmn avg v(outn) from=3u to=7u
let vcm = (vcmp + vcmn)/2
if sb < 1e3
  echo "error: vd does not fall in phase B"
  quit 1
end
set sb = "$&sb"
set sb_early = "$&sb_early"
set sb_late = "$&sb_late"
set vcm = "$&vcm"

* ---- comparator ----
alter vcinn dc = $vcm
save all
noise v(xcmp.n2, xcmp.n1) vcinp dec 20 10 1meg
let vcmpn = sqrt(inoise_total)
let r = (25e-9 - $imv)/(25e-9 + $imv)
let kloop = sqrt(2/(1 + r))
let sigcmp = kloop*vcmpn/$sb

* ---- results ----
let jit = sqrt($sigca^2 + sigcmp^2 + $sigen1^2)/17.5e-6*100
let jit5 = sqrt($sigca^2 + sigcmp^2 + $sigen5^2)/17.5e-6*100
let im_na = $imv*1e9
let iped_na = $ipv*1e9
let sin_a = $sin_a
let sin_b = $sin_b
let sin_c = $sin_c
let sin_avg = $sin_avg
let core_a = $score_5
let core_b = $score_7
let core_c = $score_9
let core_a_flicker = $sraw_5 - $score_5
let core_b_flicker = $sraw_7 - $score_7
let core_c_flicker = $sraw_9 - $score_9
let im_path_a = $s_im_a
let im_path_bc = $s_im_bc
let sen_1pf = $sen1
let sen_5pf = $sen5
let vn_inx_uv = sqrt($vnx1)*1e6
let vn_inr_uv = sqrt($vnr1)*1e6
let vn_inx_5pf_uv = sqrt($vnx5)*1e6
let vn_inr_5pf_uv = sqrt($vnr5)*1e6
let slope_b_mv_us = $sb*1e-3
let slope_b_early_mv_us = $sb_early*1e-3
let slope_b_late_mv_us = $sb_late*1e-3
let out_cm_v = $vcm
let comp_noise_uv = vcmpn*1e6
let comp_loop_factor = kloop
let sigma_ca_ns = $sigca*1e9
let sigma_comp_ns = sigcmp*1e9
let sigma_en_ns = $sigen1*1e9
let sigma_en_5pf_ns = $sigen5*1e9
let jitter_5pf_pct_fs = jit5
let jitter_pct_fs = jit
print im_na iped_na
print sin_a sin_b sin_c sin_avg
print core_a core_b core_c core_a_flicker core_b_flicker core_c_flicker im_path_a im_path_bc
print sen_1pf sen_5pf vn_inx_uv vn_inr_uv vn_inx_5pf_uv vn_inr_5pf_uv
print slope_b_mv_us slope_b_early_mv_us slope_b_late_mv_us out_cm_v
print comp_noise_uv comp_loop_factor
print sigma_ca_ns sigma_comp_ns sigma_en_ns sigma_en_5pf_ns jitter_5pf_pct_fs
print jitter_pct_fs
.endc
.end
