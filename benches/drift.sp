capwidth drift: offset of ca_core at -40, 27 and 85 C in one mismatch sample
* ---------------------------------------------------------------------------------------------
* drift.sp  offset drift of ca_core over temperature
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.param per=50u iim=9.9n iped={0.4*iim} idi=25n
.options num_threads=1
.include ../spice/ca_core.spice

vdd vdd 0 {vdd}

* bias cell, its other outputs into diodes like their users' (ramp, rbuf, comp)
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmca ibca ibca_c 0
vmcm ibcm ibcm_c 0

* clocks, 1 kOhm and 5 ns edges
vck ckd 0 pulse(0 {vdd} 0 5n 5n {per/2-5n} {per})
rck ckd ck 1k
vckb ckbd 0 pulse({vdd} 0 0 5n 5n {per/2-5n} {per})
rckb ckbd ckb 1k
* SIM as if OUT were high for 5 us after each CK fall, and 7 us in period 3
vsim simd 0 pwl(0 {vdd} 30u {vdd} 30.005u 0 50u 0 50.005u {vdd} 80u {vdd} 80.005u 0
+ 100u 0 100.005u {vdd} 132u {vdd} 132.005u 0 150u 0 150.005u {vdd})
rsim simd sim 1k
vsimb simbd 0 pwl(0 0 30u 0 30.005u {vdd} 50u {vdd} 50.005u 0 80u 0 80.005u {vdd}
+ 100u {vdd} 100.005u 0 132u 0 132.005u {vdd} 150u {vdd} 150.005u 0)
rsimb simbd simb 1k

* sensor drive: 0.6 V triangle, rising while CK = 1, through 2 kOhm
vtri trid 0 pwl(0 0.61 25u 1.21 50u 0.61 75u 1.21 100u 0.61 125u 1.21 150u 0.61)
rtri trid vs 2k
cvs vs 0 1p
csx vs inx 0.19p
csr vs inr 0.19p
cpx inx 0 1p
cpr inr 0 1p

* steered currents, each with a drain's capacitance
iidi idi 0 {idi}
cidi idi 0 20f
iim im 0 {iim}
cim im 0 20f
iiped iped 0 {iped}
ciped iped 0 20f

xcore vdd 0 ck ckb sim simb 0 vdd inx inr idi im iped ibca_c ibcm_c outp outn ca_core
* CI shorted by a 0 V source that reads its current
vci outp outn 0
.save i(vci) v(outp) v(outn) i(vmca) i(vmcm)

* balance at tau = 5 us - I0 (2 us) / (I1 - I0), as in the core bench
* One deck runs the three temperatures so that the sample keeps its mismatch. The steered sinks
* are fixed, and the bias cell moves with temperature.
.control
set num_threads=1
let k = 0
foreach t 27 -40 85
  option temp=$t
  tran 20n 150u
  meas tran i0 avg i(vci) from=50u to=100u
  meas tran i1 avg i(vci) from=100u to=150u
  meas tran ibca avg i(vmca) from=50u to=150u
  meas tran ibcm avg i(vmcm) from=50u to=150u
  let off = -i0 * 2 / (i1 - i0) / 17.5 * 100
  let ib_ca_na = 1e9 * ibca
  let ib_cmfb_na = 1e9 * ibcm
  print off ib_ca_na ib_cmfb_na
  set n = "$&k"
  set off_{$n} = "$&off"
  destroy all
  let k = k + 1
end

let offset_27 = $off_0
let offset_m40 = $off_1
let offset_85 = $off_2
let cold = offset_m40 - offset_27
let hot = offset_85 - offset_27
let drift_pct_fs = cold
if abs(hot) > abs(cold)
  let drift_pct_fs = hot
end
print offset_27 offset_m40 offset_85 drift_pct_fs
.endc
.end
