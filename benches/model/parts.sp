capwidth model parts: ramp swing, IM, Iped and dI from the ramp and both DACs
* ------------------------------------------------------------------------------------------------
* parts.sp  ramp, stmux, mdac and pdac into held summing nodes
* ------------------------------------------------------------------------------------------------

* bias, ramp, stmux, mdac and pdac as transistors at typical codes, the sensor at dC = 0.15 pF with
* 1 pF on VS. The summing nodes are held at 0.5 V by bench sources that read IDI, IM and IPED,
* and the sensor terminals likewise, so the sensor's charge in each half gives the swing that the
* current amplifier sees between the CK edges (the buffer's lag included).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ramp.spice
.include $ROOT/benches/ramp_ic.inc

.param periods = 8
.csparam nperiods = {periods}
.param cx      = 0.34p
.param cr      = 0.19p
.csparam tstop  = {periods * 50u}
.csparam cdiff  = {cx - cr}

* ---- self-test pair, from the kit's MIM density ----
.param mim_dw = {sw_cap_mim_dw * 1e6}
.csparam test_dc = {sw_cap_mim_ca * ((12.04 + mim_dw)**2 - (9.75 + mim_dw)**2)}

* ---- supply and clocks ----
vdd vdd 0 {vdd}
vck ckd 0 pulse(0 {vdd} 0 5n 5n {25u-5n} 50u)
rck ckd ck 1k
vckb ckbd 0 pulse({vdd} 0 0 5n 5n {25u-5n} 50u)
rckb ckbd ckb 1k

* ---- blocks ----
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
csx vs inx {cx}
csr vs inr {cr}
cpvs vs 0 1p

.control
save i(vidi) i(vim) i(viped) i(vinx) i(vinr) v(vs)
tran 20n $&tstop

* ---- each period: charges of the halves ----
* A charge is the integral of a source's current over a half, so it is negative for a sink.
let n = $&nperiods
let qa = vector(n)
let qb = vector(n)
let qp = vector(n)
let qm = vector(n)
let qs = vector(n)
let k = 0
while k < n
  let t0 = k * 50u
  let t1 = t0 + 25u
  let t2 = t0 + 50u
  meas tran qa1 integ i(vidi) from=$&t0 to=$&t1
  meas tran qb1 integ i(vidi) from=$&t1 to=$&t2
  meas tran qp1 integ i(viped) from=$&t0 to=$&t1
  meas tran qm1 integ i(vim) from=$&t0 to=$&t2
  meas tran qx1 integ i(vinx) from=$&t0 to=$&t1
  meas tran qr1 integ i(vinr) from=$&t0 to=$&t1
  let qa[k] = -qa1
  let qb[k] = -qb1
  let qp[k] = -qp1
  let qm[k] = -qm1
  let qs[k] = qx1 - qr1
  let k = k + 1
end

* ---- last period, and its change from the one before ----
let last = n - 1
let im_a = qm[last] / 50u
let di_a_a = qa[last] / 25u
let di_b_a = qb[last] / 25u
let iped_a = qp[last] / 25u
let swing_v = qs[last] / $&cdiff
let swing_prev = qs[last - 1] / $&cdiff
let im_prev = qm[last - 1] / 50u
meas tran vsmax max v(vs) from=$&t0 to=$&t2
meas tran vsmin min v(vs) from=$&t0 to=$&t2
let swing_peak_v = vsmax - vsmin
let swing_change_pct = 100 * (swing_v / swing_prev - 1)
let im_change_pct = 100 * (im_a / im_prev - 1)
let im_na = im_a * 1e9
let di_a_na = di_a_a * 1e9
let di_b_na = di_b_a * 1e9
let iped_over_im = iped_a / im_a
let test_dc_pf = $&test_dc * 1e12
print im_na di_a_na di_b_na iped_over_im swing_v swing_peak_v swing_change_pct im_change_pct test_dc_pf
.endc
.end
