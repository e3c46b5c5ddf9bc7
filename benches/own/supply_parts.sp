* supply_parts -- the ramp's and DACs' share of the pedestal and span against the supply
* ---------------------------------------------------------------------------------------------
* supply_parts.sp  ramp and DAC share of the supply figure
* ---------------------------------------------------------------------------------------------

* Run at one corner and both supplies (--at vdd=1.62,1.98) and compare. The ramp gets 15 periods
* from the corner's own start state.

.param vdd=1.8
.include ../../spice/ramp.spice
.include ../ramp_ic.inc
.options num_threads=1

vdd vdd 0 {vdd}

* CK and its complement through 1 kOhm
vck ckd 0 pulse(0 {vdd} 0 5n 5n {25u-5n} 50u)
rck ckd ck 1k
vckb ckbd 0 pulse({vdd} 0 0 5n 5n {25u-5n} 50u)
rckb ckbd ckb 1k

* blocks at typical codes, unused bias outputs into diodes
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlca ibca ibca 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcm ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp vdd 0 ck ckb ibr ibb vtop irm idi vsint ramp
xst vdd 0 0 ck vsint vtop vs vt inx inr stmux
xmdac vdd 0 irm 0 0 0 vdd im imu mdac
xpdac vdd 0 imu 0 0 0 0 vdd iped pdac

* ---- summing-node stand-ins and the sensor ----
vidi idi 0 0.5
vim im 0 0.5
viped iped 0 0.5
vinx inx 0 0.5
vinr inr 0 0.5
csx vs inx 0.19p
csr vs inr 0.19p
cpvs vs 0 1p

.tran 20n 800u

* charge balance over the last period: IM tau = 1/2 (Q_dI(CK=1) - Q_dI(CK=0) + Q_ped(CK=1)) + dC dVs
.meas tran qa integ i(vidi) from=750u to=775u
.meas tran qb integ i(vidi) from=775u to=800u
.meas tran qp integ i(viped) from=750u to=775u
.meas tran im_avg avg i(vim) from=750u to=800u
.meas tran vsmax max v(vs) from=750u to=800u
.meas tran vsmin min v(vs) from=750u to=800u
.meas tran di_asym_ns param='0.5 * (qa - qb) / im_avg * 1e9'
.meas tran iped_ns param='0.5 * qp / im_avg * 1e9'
.meas tran swing_v param='vsmax - vsmin'
.meas tran span_us param='-0.29e-12 * (vsmax - vsmin) / im_avg * 1e6'
.meas tran im_na param='-im_avg * 1e9'
.end
