* capwidth offset: core offset with ramp, bias, self-test pair and DACs
* ---------------------------------------------------------------------------------------------
* offset.sp  offset of the core with ramp, bias and DACs
* ---------------------------------------------------------------------------------------------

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

* SIM, one period a line
* as if OUT were high for 5 us after each CK fall, and 7 us in period 9
* The servo gains only 0.4 a period at slow, and a seed's mismatch moves its settled hold
* voltage by up to 10 mV from the start state. Eight periods pass before the 7 us period, and
* periods 8 and 10 bracket it, so that the drift that is left cancels.
vsim simd 0 pwl(0 {vdd}
+  30u {vdd}  30.005u 0  50u 0  50.005u {vdd}
+  80u {vdd}  80.005u 0 100u 0 100.005u {vdd}
+ 130u {vdd} 130.005u 0 150u 0 150.005u {vdd}
+ 180u {vdd} 180.005u 0 200u 0 200.005u {vdd}
+ 230u {vdd} 230.005u 0 250u 0 250.005u {vdd}
+ 280u {vdd} 280.005u 0 300u 0 300.005u {vdd}
+ 330u {vdd} 330.005u 0 350u 0 350.005u {vdd}
+ 380u {vdd} 380.005u 0 400u 0 400.005u {vdd}
+ 432u {vdd} 432.005u 0 450u 0 450.005u {vdd}
+ 480u {vdd} 480.005u 0 500u 0)
rsim simd sim 1k
vsimb simbd 0 pwl(0 0
+  30u 0  30.005u {vdd}  50u {vdd}  50.005u 0
+  80u 0  80.005u {vdd} 100u {vdd} 100.005u 0
+ 130u 0 130.005u {vdd} 150u {vdd} 150.005u 0
+ 180u 0 180.005u {vdd} 200u {vdd} 200.005u 0
+ 230u 0 230.005u {vdd} 250u {vdd} 250.005u 0
+ 280u 0 280.005u {vdd} 300u {vdd} 300.005u 0
+ 330u 0 330.005u {vdd} 350u {vdd} 350.005u 0
+ 380u 0 380.005u {vdd} 400u {vdd} 400.005u 0
+ 432u 0 432.005u {vdd} 450u {vdd} 450.005u 0
+ 480u 0 480.005u {vdd} 500u {vdd})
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

* sensor at CX = CR, 5 pF pins
csx vs inx 0.19p
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 5p
cpr inr 0 5p

* CI shorted by a 0 V source that reads its current
vci outp outn 0

.save i(vci) v(xramp.vh) v(xramp.vr) v(xst.q)
.tran 20n 500u

* ---- balance ----
* I0 from periods 8 and 10, I1 from period 9; the figure holds the corner's own pedestal error too
.meas tran i8  avg i(vci) from=350u to=400u
.meas tran i9  avg i(vci) from=400u to=450u
.meas tran i10 avg i(vci) from=450u to=500u
.meas tran i0 param='(i8 + i10) / 2'
.meas tran i1 param='i9'
.meas tran tau_us param='5 - i0 * 2 / (i1 - i0)'
.meas tran offset_pct_fs param='(tau_us - 5) / 17.5 * 100'

* ---- checks on the run ----
* drift of the balance from period 8 to 10, the ramp's last swing, and the self-test flop, which
* must hold Q low after its first CK rise (TEST is low)
.meas tran drift_pct_fs param='(i10 - i8) * 2 / (i1 - i0) / 17.5 * 100'
.meas tran vr_top  find v(xramp.vr) at=474.9u
.meas tran vr_foot find v(xramp.vr) at=499.9u
.meas tran swing_v param='vr_top - vr_foot'
.meas tran stmux_q_max max v(xst.q) from=1u to=500u

.end
