stmux -- both modes of the self-test multiplexer
* ---------------------------------------------------------------------------------------------
* stmux.sp  both modes of the self-test multiplexer
* ---------------------------------------------------------------------------------------------

* TEST rises mid-period and must act only at the next CK rise.
.param vdd=1.8
.options num_threads=1

VDD vdd 0 {vdd}

* CK and TEST through 1 kOhm
Vck cks 0 PULSE(0 {vdd} 20u 5n 5n 24.995u 50u)
Rck cks ck 1k
Vtest tests 0 PWL(0 0 110u 0 110.005u {vdd})
Rtest tests test 1k
* ideal ramp and its top level
Vvs vsint 0 PULSE({vdd-0.9} {vdd-0.3} 20u 25u 25u 1n 50u)
Vtop vtop 0 {vdd-0.3}

XS vdd 0 test ck vsint vtop vs vt inx inr stmux

* sensor at full scale, pins, inputs as 50 kOhm
Cx vs inx 0.48p
Cr vs inr 0.19p
Cpv vs 0 1p
Cpx inx 0 1p
Cpr inr 0 1p
Rx inx 0 50k
Rr inr 0 50k

.control
set num_threads=1
tran 5n 200u
let vh = v(vdd)/2
let e0 = v(vs)-v(vsint)
let e1 = v(vt)-v(vsint)
let g0 = v(vt)-v(vtop)
let g1 = v(vs)-v(vtop)
meas tran tq when v(xs.q)=v(vdd)/2 cross=1 td=100u
let tq_us = tq * 1e6
meas tran d0 find e0 at=57.5u
meas tran h0 max g0 from=30u to=100u
meas tran h0n min g0 from=30u to=100u
meas tran d1 find e1 at=157.5u
meas tran h1 max g1 from=130u to=200u
meas tran h1n min g1 from=130u to=200u
let lag0_ns = d0 / 24e3 * 1e9
let lag1_ns = d1 / 24e3 * 1e9
let vt_hold_mv = max(abs(h0), abs(h0n)) * 1e3
let vs_hold_mv = max(abs(h1), abs(h1n)) * 1e3
print tq_us
print lag0_ns
print vt_hold_mv
print lag1_ns
print vs_hold_mv
.endc
.end
