* capwidth offset bench: pulse width at CX = CR before trim, from charge balance on CI
* Current amplifier core, bias, ramp, stmux and both DACs as transistors (schematic), one
* mismatch sample a run (the row draws 40 fixed seeds at the slow corner). The loop is opened:
* SIM is a bench waveform, as if OUT were high for tau0 = 5 us after each CK fall (period 2) and
* tau1 = 7 us (period 3), and CI is shorted by a 0 V source whose current is the CI current.
* MODn is clocked and the sensor (CX = CR = 0.19 pF) and the 1 pF pins are connected, so the
* offset that the commutator makes from the input voltage mismatch (2 C Vos / T on each input,
* a second review of the plan) is counted along with the mirrors' offset current.
* Charge balance: the loop would settle where the period's mean CI current is zero. With I0 and
* I1 the means at tau0 and tau1, tau = tau0 - I0 (tau1 - tau0) / (I1 - I0), and
* offset_pct_fs = (tau - 5 us) / 17.5 us * 100, which holds the corner's own pedestal error too.
* vos_mv is the mean voltage between the two summing nodes over period 3.
.param vdd=1.8
.include ../spice/ramp.spice
.include ../spice/ca_core.spice
.include ramp_ic.inc
vdd vdd 0 {vdd}
vck ckd 0 pulse(0 {vdd} 0 5n 5n {25u-5n} 50u)
rck ckd ck 1k
vckb ckbd 0 pulse({vdd} 0 0 5n 5n {25u-5n} 50u)
rckb ckbd ckb 1k
* SIM = CK or OUT: high from each CK rise to tau after the CK fall; tau 5 us up to 100 us, then 7 us
vsim simd 0 pwl(0 {vdd} 30u {vdd} 30.005u 0 50u 0 50.005u {vdd} 80u {vdd} 80.005u 0
+ 100u 0 100.005u {vdd} 132u {vdd} 132.005u 0 150u 0 150.005u {vdd})
rsim simd sim 1k
vsimb simbd 0 pwl(0 0 30u 0 30.005u {vdd} 50u {vdd} 50.005u 0 80u 0 80.005u {vdd}
+ 100u {vdd} 100.005u 0 132u 0 132.005u {vdd} 150u {vdd} 150.005u 0)
rsimb simbd simb 1k
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp vdd 0 ck ckb ibr ibb vtop irm idi vsint ramp
xst vdd 0 0 ck vsint vtop vs vt inx inr stmux
xcore vdd 0 ck ckb sim simb 0 vdd inx inr idi im iped ibca ibcm outp outn ca_core
* typical codes: GT = 8, OT = 16
xmdac vdd 0 irm 0 0 0 vdd im imu mdac
xpdac vdd 0 imu 0 0 0 0 vdd iped pdac
vci outp outn 0
csx vs inx 0.19p
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 1p
cpr inr 0 1p
.tran 20n 150u
.meas tran i0 avg i(vci) from=50u to=100u
.meas tran i1 avg i(vci) from=100u to=150u
.meas tran vos avg par('v(xcore.xca.p)-v(xcore.xca.n)') from=100u to=150u
.meas tran tau_us param='5 - i0 * 2 / (i1 - i0)'
.meas tran offset_pct_fs param='(tau_us - 5) / 17.5 * 100'
.meas tran vos_mv param='vos * 1000'
.end
