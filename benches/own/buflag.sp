buflag -- follower lag of the ramp buffer
* ---------------------------------------------------------------------------------------------
* buflag.sp  follower lag of rbuf on the ramp
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.options num_threads=1

VDD vdd 0 {vdd}

* bias cell, spare outputs into diodes
XB vdd 0 ibr ib ibc ibm ibk bias
XL1 ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 ibm ibm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ideal 0.6 V triangle, 25 us each way
Vr vr 0 PULSE({vdd-0.9} {vdd-0.3} 20u 25u 25u 1n 50u)
X1 vdd 0 vr vs vs ib rbuf

* sensor at full scale, pins, inputs as 50 kOhm, stmux
Cx vs inx 0.48p
Cr vs inr 0.19p
Cpv vs 0 1p
Cpx inx 0 1p
Cpr inr 0 1p
Rx inx 0 50k
Rr inr 0 50k
Cst vs 0 0.2p

.control
set num_threads=1
tran 5n 120u
let e = v(vs) - v(vr)
meas tran ef find e at=107.5u
meas tran er find e at=82.5u
meas tran etop find e at=95u
meas tran ebot find e at=119.9u
* lag: mean of the fall and rise errors over the slope
let lag_ns = (ef - er) / 2 / 24e3 * 1e9
let err_top_mv = etop * 1e3
let err_bot_mv = ebot * 1e3
print lag_ns
print err_top_mv
print err_bot_mv
.endc
.end
