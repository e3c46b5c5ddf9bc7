* comp: hysteresis, delay at the phase-A slope, noise and supply current of the comparator
* ------------------------------------------------------------------------------------------------
* comp.sp  comparator trip points, delay and noise
* ------------------------------------------------------------------------------------------------

* The noise is the preamplifier's output noise over its low-frequency gain, so the latch's own
* noise is not counted.

.param vdd=1.8
.options num_threads=1

Vdd vdd 0 {vdd}
Iib vdd ib 100n
Vcm cm 0 0.85

* slow triangle, then steps of 16 mV at 9 mV/us
Vd vdn 0 pwl(0 -8m 10u -8m 63.3u 8m 116.7u -8m 120u -8m 121.78u 8m 125u 8m 126.78u -8m 130u -8m) ac 1
Ep inp0 cm vdn 0 0.5
En inn0 cm vdn 0 -0.5
Rp inp0 inp 10k
Rn inn0 inn 10k
Cp inp 0 50f
Cn inn 0 50f
Xc vdd 0 inp inn ib q comp
Cq q 0 5f

.control
set num_threads=1

* ---- trip points and delay at three common modes ----
let cms = vector(3)
let cms[0] = 0.6
let cms[1] = 0.85
let cms[2] = 1.1
let k = 0
while k < 3
  let cmv = cms[k]
  alter vcm dc = cmv
  tran 5n 130u 0 10n uic
  let vq2 = v(vdd)[0]/2
  let vh = 999
  let vl = 999
  meas tran vh find v(vdn) when v(q)=vq2 rise=1 td=5u
  meas tran vl find v(vdn) when v(q)=vq2 fall=1 td=5u
  let hyst = 1000*(vh - vl)
  let ctr = 1000*(vh + vl)/2
  let t1 = 999
  let t2 = 0
  let t3 = 999
  let t4 = 0
  meas tran t1 when v(vdn)=vh rise=1 td=118u
  meas tran t2 when v(q)=vq2 rise=1 td=118u
  meas tran t3 when v(vdn)=vl fall=1 td=125u
  meas tran t4 when v(q)=vq2 fall=1 td=125u
  let dr = 1e9*(t2 - t1)
  let df = 1e9*(t4 - t3)
  meas tran iq1 avg i(vdd) from=70u to=110u
  meas tran iq0 avg i(vdd) from=10u to=20u
  let iqh = -1e6*iq1
  let iql = -1e6*iq0
  let cmm = 1000*cmv
  echo "cm = $&cmm mV"
  echo "hyst_mv = $&hyst"
  echo "centre_mv = $&ctr"
  echo "delay_rise_ns = $&dr"
  echo "delay_fall_ns = $&df"
  echo "idd_q1_ua = $&iqh"
  echo "idd_q0_ua = $&iql"
  let k = k + 1
end
* ---- noise and gain at vd = 0 ----
alter vd dc = 0
alter vcm dc = 0.85
tf v(xc.n2, xc.n1) vd
let gain = abs(transfer_function)
set gain = "$&gain"
noise v(xc.n2, xc.n1) vd dec 20 1k 1g
let vn = 1000 * onoise_total / $gain
echo "pre_gain = $gain"
echo "noise_mv_rms = $&vn"
.endc
.end
