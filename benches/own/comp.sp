* comp: hysteresis (VH, VL), delay and supply current of the comparator
* vd = INP - INN is a triangle about a common mode vcm, driven through 10 kOhm (the integrator's
* outputs are capacitive). First a slow pass at 0.3 mV/us gives the static trip points VH, VL;
* then a pass at 3 mV/us (the slowest slope of the loop) gives the delay from vd crossing VH (VL)
* to Q at VDD/2. Run at vcm = 0.6, 0.85, 1.1 V. Q is loaded by glue's inputs (a gate pair, 5 fF).
.param vdd=1.8
.options num_threads=1
Vdd vdd 0 {vdd}
Iib vdd ib 100n
Vcm cm 0 0.85
* vd: -25 mV -> +25 mV -> -25 mV at 0.3 mV/us, then the same at 3 mV/us
Vd vdn 0 pwl(0 -25m 10u -25m 176.7u 25m 343.3u -25m 353.3u -25m 370u 25m 386.7u -25m 400u -25m)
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
let cms = vector(3)
let cms[0] = 0.6
let cms[1] = 0.85
let cms[2] = 1.1
let k = 0
while k < 3
  let cmv = cms[k]
  alter vcm dc = cmv
  tran 10n 400u 0 20n uic
  let vq2 = v(vdd)[0]/2
  let vh = 999
  let vl = 999
  let t1 = 999
  let t2 = 999
  let t3 = 999
  let t4 = 999
  meas tran vh find v(vdn) when v(q)=vq2 rise=1
  meas tran vl find v(vdn) when v(q)=vq2 fall=1
  let hyst = 1000*(vh - vl)
  let ctr = 1000*(vh + vl)/2
  let vhm = 1000*vh
  let vlm = 1000*vl
  meas tran t1 when v(vdn)=vh rise=2
  meas tran t2 when v(q)=vq2 rise=2
  meas tran t3 when v(vdn)=vl fall=2
  meas tran t4 when v(q)=vq2 fall=2
  let dr = 1e9*(t2 - t1)
  let df = 1e9*(t4 - t3)
  meas tran iq avg i(vdd) from=150u to=170u
  meas tran iq0 avg i(vdd) from=320u to=340u
  let iqh = -1e6*iq
  let iql = -1e6*iq0
  let cmm = 1000*cmv
  echo "cm = $&cmm mV"
  echo "vh_mv = $&vhm"
  echo "vl_mv = $&vlm"
  echo "hyst_mv = $&hyst"
  echo "centre_mv = $&ctr"
  echo "delay_rise_ns = $&dr"
  echo "delay_fall_ns = $&df"
  echo "idd_q1_ua = $&iqh"
  echo "idd_q0_ua = $&iql"
  let k = k + 1
end
.endc
.end
