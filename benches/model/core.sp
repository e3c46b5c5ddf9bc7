capwidth model core: residue of ca_core a period, and CI
* ------------------------------------------------------------------------------------------------
* core.sp  current amplifier with ideal steered currents
* ------------------------------------------------------------------------------------------------

* ca_core alone, as benches/core.sp drives it: bias cell, CK, and SIM as if OUT were high for tb
* after each CK fall (periods 1 and 2) and tb - 2 us (period 3), CI shorted by a 0 V source that
* reads its current. With I0 and I1 the mean CI currents of periods 2 and 3 the loop balances at
* tb + I0 (2 us) / (I1 - I0). The shorter width keeps phase C long enough at full scale. The residue is that width less the ideal one, as a charge at the
* bench's IM. tb is set near the ideal width at each dC, so that IM sits where the closed loop
* puts it. A last run opens CI and compares vd's slope in phase A with the current.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param per   = 50u
.param iim   = 9.9n
.param iped  = {0.4 * iim}
.param idi   = 25n
.param dvs   = 0.6
.param dcx   = 0
.param tb    = {0.1 * per + dcx * dvs / iim}
.param rshort = 1m

vdd vdd 0 {vdd}

* ---- bias cell, its other outputs into diodes like their users' ----
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- clocks, 1 kOhm and 5 ns edges ----
vck ckd 0 pulse(0 {vdd} 0 5n 5n {per/2-5n} {per})
rck ckd ck 1k
vckb ckbd 0 pulse({vdd} 0 0 5n 5n {per/2-5n} {per})
rckb ckbd ckb 1k
vsim simd 0 pwl(0 {vdd} {per/2+tb} {vdd} {per/2+tb+5n} 0 {per} 0 {per+5n} {vdd}
+ {1.5*per+tb} {vdd} {1.5*per+tb+5n} 0 {2*per} 0 {2*per+5n} {vdd}
+ {2.5*per+tb-2u} {vdd} {2.5*per+tb-2u+5n} 0 {3*per} 0 {3*per+5n} {vdd})
rsim simd sim 1k
vsimb simbd 0 pwl(0 0 {per/2+tb} 0 {per/2+tb+5n} {vdd} {per} {vdd} {per+5n} 0
+ {1.5*per+tb} 0 {1.5*per+tb+5n} {vdd} {2*per} {vdd} {2*per+5n} 0
+ {2.5*per+tb-2u} 0 {2.5*per+tb-2u+5n} {vdd} {3*per} {vdd} {3*per+5n} 0)
rsimb simbd simb 1k

* ---- sensor on a triangle rising while CK = 1 ----
vtri trid 0 pwl(0 0.61 {per/2} {0.61+dvs} {per} 0.61 {1.5*per} {0.61+dvs} {2*per} 0.61
+ {2.5*per} {0.61+dvs} {3*per} 0.61)
rtri trid vs 2k
cvs vs 0 1p
csx vs inx {0.19p + dcx}
csr vs inr 0.19p
cpx inx 0 1p
cpr inr 0 1p

* ---- steered currents, each with a drain's capacitance ----
iidi idi 0 {idi}
cidi idi 0 20f
iim im 0 {iim}
cim im 0 20f
iiped iped 0 {iped}
ciped iped 0 20f

xcore vdd 0 ck ckb sim simb 0 vdd inx inr idi im iped ibca ibcm outp outn ca_core
vci outp cim 0
rci cim outn {rshort}
clp outp 0 20f
cln outn 0 20f

.control
save i(vci) v(outp) v(outn)
let points = vector(3)
let points[1] = 0.145e-12
let points[2] = 0.29e-12
let charge = vector(3)
let k = 0
while k < 3
  let d = points[k]
  alterparam dcx = $&d
  reset
  tran 20n 150u
  meas tran i0 avg i(vci) from=50u to=100u
  meas tran i1 avg i(vci) from=100u to=150u
  let tb_ideal = 5u + d * 0.6 / 9.9n
  let tau = tb_ideal + i0 * 2u / (i1 - i0)
  let charge[k] = (tau - tb_ideal) * 9.9n
  if k = 0
    meas tran ia avg i(vci) from=55u to=70u
    set ic_phase_a = "$&ia"
  end
  let k = k + 1
end

* ---- CI: the same drive at dC = 0 with CI open, phase A of period 2 ----
alterparam dcx = 0
alterparam rshort = 1e12
reset
tran 20n 100u
meas tran vpa1 find v(outp) at=55u
meas tran vna1 find v(outn) at=55u
meas tran vpa2 find v(outp) at=70u
meas tran vna2 find v(outn) at=70u
let ci_pf = $ic_phase_a * 15u / ((vpa2 - vna2) - (vpa1 - vna1)) * 1e12
let ca_q0_fc = charge[0] * 1e15
let ca_qmid_fc = charge[1] * 1e15
let ca_qfs_fc = charge[2] * 1e15
print ca_q0_fc ca_qmid_fc ca_qfs_fc ci_pf
.endc
.end
