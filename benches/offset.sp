capwidth offset: pulse width at CX = CR before trim, from charge balance on CI
* ---------------------------------------------------------------------------------------------
* offset.sp  offset of the core with ramp, bias and DACs
* ---------------------------------------------------------------------------------------------
* ca_core, bias, ramp, stmux and both DACs as transistors, CX = CR = 0.19 pF, 5 pF on each pin.
* The loop is opened: SIM is a bench waveform, as if OUT were high for 5 us after each CK fall
* (periods 1 and 2) and 7 us (period 3), and CI is shorted by a 0 V source that reads its
* current. With I0 and I1 the mean CI currents of periods 2 and 3, the loop would balance at
* tau = 5 us - I0 (2 us) / (I1 - I0). The figure holds the corner's own pedestal error too.
.param vdd=1.8
.options num_threads=1
.include ../spice/ramp.spice
.include ../spice/ca_core.spice
.include ramp_ic.inc

vdd vdd 0 {vdd}

* clocks, 1 kOhm and 5 ns edges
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

* bias, ramp, self-test pair and core
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp vdd 0 ck ckb ibr ibb vtop irm idi vsint ramp
xst vdd 0 0 ck vsint vtop vs vt inx inr stmux
xcore vdd 0 ck ckb sim simb 0 vdd inx inr idi im iped ibca ibcm outp outn ca_core

* typical codes, GT = 8 and OT = 16
xmdac vdd 0 irm 0 0 0 vdd im imu mdac
xpdac vdd 0 imu 0 0 0 0 vdd iped pdac

* sensor and pins
csx vs inx 0.19p
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 5p
cpr inr 0 5p

vci outp outn 0
.save i(vci)

.tran 20n 150u
.meas tran i0 avg i(vci) from=50u to=100u
.meas tran i1 avg i(vci) from=100u to=150u
.meas tran tau_us param='5 - i0 * 2 / (i1 - i0)'
.meas tran offset_pct_fs param='(tau_us - 5) / 17.5 * 100'
.end
