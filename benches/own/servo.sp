servo -- ramp: power-up and settling of the swing servo (own bench, R5)
* ---------------------------------------------------------------------------------------------
* servo.sp  power-up and settling of the ramp servo
* ---------------------------------------------------------------------------------------------

* VDD rises from 0 to {vdd} in 10 us; the bias cell supplies IB_RAMP and IB_BUF. The ramp has its
* own supply source (same ramp) so that idd_ua is the ramp and its buffer alone. CK 20 kHz, 50 %,
* through 1 kOhm with 5 ns edges, first rise at 20 us. Loads: IRM into an NMOS diode like the
* mdac's, IDI into 0.55 V, the buffer into the sensor at full scale (CX 0.48 pF, CR 0.19 pF, each
* into 50 kOhm like the current amplifier's inputs), 1 pF of pin and 0.2 pF for stmux.
* Prints, for each period k: swing_k (peak-to-peak of VR) and iramp_na_k (IDI x 4 at the end of the
* fall); then settle_periods (the first period after which every swing stays within 1 % of the
* last), dither_pct (largest period-to-period change of Iramp over the last five periods),
* swing_v (the last swing), irm_ratio (IRM over Cramp's discharge current, the current of the
* discharge cascode XMSC, mid-fall of the last period), idi_ratio (4 IDI over the same),
* cramp_pf and crep_pf (the effective capacitances of VR and of the replica, from current over
* slope mid-fall), vtop, vlo, vh - vg0 (the hold voltage), and idd_ua (the ramp's supply current
* over the last period, rbuf included, IB_RAMP and IB_BUF not).
.param vdd=1.8
.options num_threads=1
.include ../../spice/ramp.spice

VDD vdd 0 PWL(0 0 10u {vdd})
VDDR vddr 0 PWL(0 0 10u {vdd})
XB vdd 0 ibr ibb ibc ibm ibk bias
XL3 ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 ibm ibm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vck cks 0 PULSE(0 {vdd} 20u 5n 5n 24.995u 50u)
Rck cks ck 1k
Vckb ckbs 0 PULSE({vdd} 0 20u 5n 5n 24.995u 50u)
Rckb ckbs ckb 1k

X1 vddr 0 ck ckb ibr ibb vtop irm idi vs ramp

Virm irm irmd 0
XLM irmd irmd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vidi idi 0 0.55
Cx vs inx 0.48p
Cr vs inr 0.19p
Rx inx 0 50k
Rr inr 0 50k
Cpin vs 0 1p
Cst vs 0 0.2p

.control
set num_threads=1
save v(x1.vr) v(x1.vrp) v(x1.vlo) v(vtop) v(x1.vh) v(x1.vg0) i(vidi) i(vddr) i(virm) @m.x1.xmsc.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 800u
let nper = 15
let sw = vector(15)
let ir = vector(15)
let k = 0
while k < nper
  let t0 = 20u + k*50u
  let t1 = t0 + 50u
  let tf = t0 + 49.9u
  meas tran vmx max v(x1.vr) from=$&t0 to=$&t1
  meas tran vmn min v(x1.vr) from=$&t0 to=$&t1
  meas tran idf find i(vidi) at=$&tf
  let sw[k] = vmx - vmn
  let ir[k] = -4e9 * idf
  let k = k + 1
end
let k = 0
while k < nper
  let kk = k + 1
  let s = sw[k]
  let i = ir[k]
  echo "swing_$&kk = $&s"
  echo "iramp_na_$&kk = $&i"
  let k = k + 1
end
let last = sw[14]
let sp = 15
let k = 14
let go = 1
while k ge 0
  if go
    if abs(sw[k] - last) gt 0.01*last
      let go = 0
    else
      let sp = k + 1
    end
  end
  let k = k - 1
end
let settle_periods = sp
let dmax = 0
let k = 10
while k < 15
  let d = abs(ir[k] - ir[k-1]) / ir[k] * 100
  if d gt dmax
    let dmax = d
  end
  let k = k + 1
end
let dither_pct = dmax
let swing_v = last
meas tran irmv find i(virm) at=757.5u
meas tran idis find @m.x1.xmsc.msky130_fd_pr__nfet_01v8_lvt[id] at=757.5u
meas tran idimid find i(vidi) at=757.5u
meas tran vra find v(x1.vr) at=755u
meas tran vrb find v(x1.vr) at=760u
let cramp_pf = idis*5e-6/(vra-vrb)*1e12
meas tran vpa find v(x1.vrp) at=748u
meas tran vpb find v(x1.vrp) at=752u
let crep_pf = -idimid*4e-6/(vpa-vpb)*1e12
meas tran vrptop find v(x1.vrp) at=745u
let irm_ratio = irmv / idis
let idi_ratio = -4*idimid / idis
meas tran vtop find v(vtop) at=745u
meas tran vlo find v(x1.vlo) at=745u
meas tran vrmin min v(x1.vr) from=720u to=770u
meas tran vrmax max v(x1.vr) from=720u to=770u
meas tran vh find v(x1.vh) at=770u
meas tran vg0 find v(x1.vg0) at=770u
meas tran iddav avg i(vddr) from=720u to=770u
let idd_ua = -iddav * 1e6
let idis_na = idis * 1e9
let vch_mv = (vh - vg0) * 1000
print settle_periods dither_pct swing_v irm_ratio idi_ratio idis_na cramp_pf crep_pf vrptop vtop vlo vrmin vrmax vch_mv idd_ua
.endc
.end
