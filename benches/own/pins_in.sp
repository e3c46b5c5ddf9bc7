capwidth pins_in: regulated input loop with 0 and 5 pF on the pin
* ---------------------------------------------------------------------------------------------
* pins_in.sp  input loop margin and settling against pin load
* ---------------------------------------------------------------------------------------------
* Two inputs X0 and X5 with the bias lines of ca, each pin with CX = 0.48 pF, the self-test
* CXT = 0.29 pF, and 0 or 5 pF. Loop gain by a Middlebrook double injection in the GO-GI
* wire. Settling: VS steps its slope at each half period, and the common-gate drain current must
* stay within 1 % of the step from ts_* after the edge (a failed measure fails the bench).
.param vdd=1.8
.options num_threads=1
* Schematic figure: ca_in comes from spice/, as the extracted ca_core has no single input to load.
.include ../../spice/ca_in.spice
vdd vdd 0 {vdd}

* bias lines as in ca
ibs vdd vbs 100n
xbs1 vbs vbs bs1 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs2 bs1 vbs bs2 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs3 bs2 vbs bs3 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs4 bs3 vbs bs4 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs5 bs4 vbs bs5 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs6 bs5 vbs bs6 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs7 bs6 vbs bs7 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs8 bs7 vbs 0   0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibr vbr 0 100n
xbr1 vbr vbr br1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbr2 br1 vbr br2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbr3 br2 vbr br3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbr4 br3 vbr br4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbr5 br4 vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
ibp vbp 0 12.5n
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sensor drive: 0.6 V triangle through 2 kOhm
vtri trid 0 pwl(0 0.61 25u 1.21 50u 0.61 75u 1.21 100u 0.61)
rtri trid vs 2k
cvs vs 0 1p

* ---- input with 0 pF on the pin ----
cx0 vs s0 0.48p
cxt0 vs s0 0.29p
x0 vdd 0 s0 d0 a0 b0 vbs vbr vbp ca_in
vp0 a0 b0 dc 0 ac 1
ip0 0 a0 dc 0 ac 0
vm0 d0 dd0 0
xl0a dd0 dd0 l0a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl0b l0a dd0 l0b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl0c l0b dd0 l0c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl0d l0c dd0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- input with 5 pF on the pin ----
cx5 vs s5 0.48p
cxt5 vs s5 0.29p
cp5 s5 0 5p
x5 vdd 0 s5 d5 a5 b5 vbs vbr vbp ca_in
vp5 a5 b5 dc 0 ac 1
ip5 0 a5 dc 0 ac 0
vm5 d5 dd5 0
xl5a dd5 dd5 l5a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl5b l5a dd5 l5b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl5c l5b dd5 l5c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl5d l5c dd5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
op
print v(s0) v(s5) v(d0) v(a0)

* loop gain, voltage then current injection
ac dec 20 10 100meg
let tv0 = -v(a0)/v(b0)
let tv5 = -v(a5)/v(b5)
set p1 = $curplot
alter vp0 acmag=0
alter vp5 acmag=0
alter ip0 acmag=1
alter ip5 acmag=1
ac dec 20 10 100meg
let ti0 = 1/i(vp0) - 1
let ti5 = 1/i(vp5) - 1
let tva = {$p1}.tv0
let tvb = {$p1}.tv5
let t0 = (tva*ti0 - 1)/(tva + ti0 + 2)
let t5 = (tvb*ti5 - 1)/(tvb + ti5 + 2)
let m0 = db(t0)
let m5 = db(t5)
let ph0 = 180*cph(t0)/pi
let ph5 = 180*cph(t5)/pi
meas ac fu_0 when m0=0
meas ac fu_5 when m5=0
meas ac phu_0 find ph0 when m0=0
meas ac phu_5 find ph5 when m5=0
let pm_0 = 180+phu_0
let pm_5 = 180+phu_5
let pm_deg = pm_0
if pm_5 < pm_0
  let pm_deg = pm_5
end
print fu_0 fu_5 pm_0 pm_5 pm_deg

* settling after the slope reversal at 75 us
alter ip0 acmag=0
alter ip5 acmag=0
tran 20n 100u
let id0 = i(vm0)
let id5 = i(vm5)
meas tran f0 find id0 at=99.9u
meas tran f5 find id5 at=99.9u
meas tran p0 find id0 at=74.9u
meas tran p5 find id5 at=74.9u
let band0 = 0.01*abs(p0 - f0)
let band5 = 0.01*abs(p5 - f5)
let e0 = abs(id0 - f0) - band0
let e5 = abs(id5 - f5) - band5
meas tran c0 when e0=0 fall=last from=75u to=99.5u
meas tran c5 when e5=0 fall=last from=75u to=99.5u
let ts0_us = (c0 - 75u)*1e6
let ts5_us = (c5 - 75u)*1e6
let ts_us = ts0_us
if ts5_us > ts0_us
  let ts_us = ts5_us
end
print ts0_us ts5_us ts_us
.endc
.end
