capwidth core bench: offset of ca_core alone as pulse width at CX = CR, before trim
* Minimal stand-in, to be replaced by the core bench of the ca design. The same method as
* benches/offset.sp on ca_core alone: MODn is clocked, SIM is a bench waveform as if OUT were high
* for 5 us (period 2) and 7 us (period 3) after the CK fall, and a 0 V source across OUTP/OUTN
* takes the CI current. The bench drives the sensor (CX = CR = 0.19 pF, 1 pF pins, VS a 0.6 V
* triangle as the ramp makes it) and sinks the steered currents (IDI 25 nA, IM 9.9 nA at the
* typical gain code, IPED 4 nA) and the two 100 nA bias currents, each with a real source
* resistance. tau = tau0 - I0 (tau1 - tau0) / (I1 - I0), offset_pct_fs = (tau - 5 us) / 17.5 us.
.param vdd=1.8
.options num_threads=1
.include ../spice/ca_core.spice

* supply and clocks
vdd vdd 0 {vdd}
vck ckd 0 pulse(0 {vdd} 0 5n 5n {25u-5n} 50u)
rck ckd ck 1k
vckb ckbd 0 pulse({vdd} 0 0 5n 5n {25u-5n} 50u)
rckb ckbd ckb 1k
vsim simd 0 pwl(0 {vdd} 30u {vdd} 30.005u 0 50u 0 50.005u {vdd} 80u {vdd} 80.005u 0
+ 100u 0 100.005u {vdd} 132u {vdd} 132.005u 0 150u 0 150.005u {vdd})
rsim simd sim 1k
vsimb simbd 0 pwl(0 0 30u 0 30.005u {vdd} 50u {vdd} 50.005u 0 80u 0 80.005u {vdd}
+ 100u {vdd} 100.005u 0 132u 0 132.005u {vdd} 150u {vdd} 150.005u 0)
rsimb simbd simb 1k

* bias and steered currents
iibca vdd ibca 100n
ribca vdd ibca 10G
iibcm vdd ibcm 100n
ribcm vdd ibcm 10G
iidi idi 0 25n
ridi idi 0 100G
iim im 0 9.9n
rim im 0 100G
iiped iped 0 4n
riped iped 0 100G

* sensor: VS rises at 1.5 times its falling slope in CK = 1 and falls 0.6 V in CK = 0
vvs vsd 0 pulse(0.6 1.2 0 16.7u 25u 8.3u 50u)
rvs vsd vs 1k
csx vs inx 0.19p
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 1p
cpr inr 0 1p

xcore vdd 0 ck ckb sim simb 0 vdd inx inr idi im iped ibca ibcm outp outn ca_core
vci outp outn 0

.tran 20n 150u
.meas tran i0 avg i(vci) from=50u to=100u
.meas tran i1 avg i(vci) from=100u to=150u
.meas tran tau_us param='5 - i0 * 2 / (i1 - i0)'
.meas tran offset_pct_fs param='(tau_us - 5) / 17.5 * 100'
.end
