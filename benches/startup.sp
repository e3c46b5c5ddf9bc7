startup -- bias: the reference settles after VDD rises from 0 V
* ---------------------------------------------------------------------------------------------
* startup.sp  bias reference start-up from VDD = 0 V
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.options num_threads=1

* VDD ramps from 0 V in 10 us
VDD vdd 0 PWL(0 0 10u {vdd})
X1 vdd 0 ib1 ib2 ib3 ib4 ib5 bias

* users' diodes, W/L 2/2 lvt; iref is the IB_RAMP copy
Vp1 ib1 ib1d 0
XL1 ib1d ib1d 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* settled: iref within 2 % of its value at 300 us
.control
set num_threads=1
tran 20n 300u
let iref = i(vp1)
meas tran ifin avg iref from=280u to=300u
meas tran iddf avg i(vdd) from=280u to=300u
let flag = abs(iref - ifin) gt (0.02*abs(ifin))
let tout = time * flag
let settle_us = vecmax(tout) * 1e6
let iref_na = ifin * 1e9
let idd_ua = -iddf * 1e6
print settle_us
print iref_na
print idd_ua
.endc
.end
