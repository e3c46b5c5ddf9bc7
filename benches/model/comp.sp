capwidth model comp: trip points and delay of the comparator
* ------------------------------------------------------------------------------------------------
* comp.sp  comparator at the integrator's common mode
* ------------------------------------------------------------------------------------------------

* vd = INP - INN is driven through 10 kOhm about the outputs' common mode of 0.684 V, the bias
* from the bias cell. A pass at 0.3 mV/us gives the trip points, steps at 9 mV/us (phase A's
* slope) the delay from vd crossing a trip point to Q at VDD/2. Q carries glue's inputs (5 fF).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vcm cm 0 0.684

* ---- bias cell, its other outputs into diodes ----
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla ibca ibca 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlm ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- slow triangle, then steps of 16 mV at 9 mV/us ----
vd vdn 0 pwl(0 -8m 10u -8m 63.3u 8m 116.7u -8m 120u -8m 121.78u 8m 125u 8m 126.78u -8m 130u -8m)
ep inp0 cm vdn 0 0.5
en inn0 cm vdn 0 -0.5
rp inp0 inp 10k
rn inn0 inn 10k
cp inp 0 50f
cn inn 0 50f
xc vdd 0 inp inn ibk q comp
cq q 0 5f

.control
save v(vdn) v(q) v(vdd)
tran 5n 130u 0 10n
let vq2 = v(vdd)[0] / 2
meas tran vh find v(vdn) when v(q)=vq2 rise=1 td=5u
meas tran vl find v(vdn) when v(q)=vq2 fall=1 td=5u
meas tran t1 when v(vdn)=vh rise=1 td=118u
meas tran t2 when v(q)=vq2 rise=1 td=118u
meas tran t3 when v(vdn)=vl fall=1 td=125u
meas tran t4 when v(q)=vq2 fall=1 td=125u
let vh_mv = 1000 * vh
let vl_mv = 1000 * vl
let td_rise_ns = 1e9 * (t2 - t1)
let td_fall_ns = 1e9 * (t4 - t3)
print vh_mv vl_mv td_rise_ns td_fall_ns
.endc
.end
