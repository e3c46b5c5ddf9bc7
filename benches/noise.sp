* capwidth noise bench: RMS pulse-width jitter, an estimate from .noise (ngspice has no periodic
* noise analysis, and its devices are silent in transient)
* Current amplifier core, bias, stmux, DACs and the comparator as transistors (schematic). The
* ramp's currents are the bench's here (IRM 99 nA into mdac, dI 25 nA), so the ramp's own current
* noise is not counted: dI is steered to both sides in turn, so its slow noise cancels over a
* period; the IM path (mdac, pdac) is counted. CI is loaded by a noiseless 100 kOhm, so the
* output current noise reads as a voltage (flat to 0.8 MHz).
* For each static steering state A (CK = 1, SIM = 1), B (CK = 0, SIM = 1), C (CK = 0, SIM = 0):
* the CI current noise from 10 Hz (flicker counts from there) to 20 kHz, referred to the inputs
* by the gain 1/2, averaged over the band and over the states (A and C weigh T/2 - tau, B tau, at
* mid-scale tau = 13.75 us, the weights rounded to A, B, C = 0.45, 0.28, 0.27). Then, as in the
* plan's budget, sigma_ca = 1/2 sqrt(S_in T/2) / IM. The comparator adds sigma_v / slope: its
* input noise from 10 Hz to 1 MHz (.noise with the inputs held 30 mV apart, in its stable state),
* over vd's slope in phase B, 1/2 (dI + IM - Isig) / CI = 9.2 mV/us (dI 25, IM 9.9, Isig 3.5 nA
* at mid-scale, CI 1.7 pF with the CMFB's capacitors). jitter_pct_fs = the root sum of squares
* of both, in % of FS = 17.5 us.
.param vdd=1.8
.param ckv=1
.param simv=1
.include ../spice/ca_core.spice
vdd vdd 0 {vdd}
vck ck 0 dc {ckv*vdd} ac 1
vckb ckb 0 {(1-ckv)*vdd}
vsim sim 0 {simv*vdd}
vsimb simb 0 {(1-simv)*vdd}
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iirm vdd irm 99n
iidi idi 0 25n
vvs vsint 0 1.2
xst vdd 0 0 ck vsint vsint vs vt inx inr stmux
xcore vdd 0 ck ckb sim simb 0 vdd inx inr idi im iped ibca ibcm outp outn ca_core
xmdac vdd 0 irm 0 0 0 vdd im imu mdac
xpdac vdd 0 imu 0 0 0 0 vdd iped pdac
rl outp outn 100k noisy=0
csx vs inx 0.335p
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 1p
cpr inr 0 1p
* the comparator, its inputs held at the integrator's common mode, 30 mV apart
xcmp vdd 0 cinp cinn ibk q comp
vcinn cinn 0 0.75
vcinp cinp cinn dc -30m ac 1
cq q 0 10f
.control
set sqrnoise
* state A: CK = 1, SIM = 1
alterparam ckv = 1
alterparam simv = 1
reset
noise v(outp,outn) vck dec 20 10 20k
let si = onoise_total / 1e10 / (20k - 10) * 4
set sa = "$&si"
* state B: CK = 0, SIM = 1
alterparam ckv = 0
alterparam simv = 1
reset
noise v(outp,outn) vck dec 20 10 20k
let si = onoise_total / 1e10 / (20k - 10) * 4
set sb = "$&si"
* state C: CK = 0, SIM = 0
alterparam ckv = 0
alterparam simv = 0
reset
noise v(outp,outn) vck dec 20 10 20k
let si = onoise_total / 1e10 / (20k - 10) * 4
set sc = "$&si"
let savg = 0.45*$sa + 0.28*$sb + 0.27*$sc
let sigca = 0.5 * sqrt(savg * 50e-6 / 2) / 9.9e-9
set sigca = "$&sigca"
* the comparator
noise v(xcmp.a, xcmp.b) vcinp dec 20 10 1meg
let vcmp = sqrt(inoise_total)
let sigcmp = vcmp / 9.2e3
let jit = sqrt($sigca^2 + sigcmp^2) / 17.5e-6 * 100
let sca = $sigca * 1e9
let scm = sigcmp * 1e9
let vcu = vcmp * 1e6
echo "sin_a = $sa"
echo "sin_b = $sb"
echo "sin_c = $sc"
echo "sigma_ca_ns = $&sca"
echo "comp_noise_uv = $&vcu"
echo "sigma_comp_ns = $&scm"
echo "jitter_pct_fs = $&jit"
.endc
.end
