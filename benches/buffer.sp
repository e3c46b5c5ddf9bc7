buffer -- rbuf: loop gain and phase margin of the ramp buffer as a follower
* ---------------------------------------------------------------------------------------------
* buffer.sp  loop gain of rbuf as a follower
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.options num_threads=1

* ---- bias cell, other outputs into diodes ----
VDD vdd 0 {vdd}
XB vdd 0 ibr ib ibc ibm ibk bias
XL1 ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 ibm ibm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- rbuf and its probe ----
* Middlebrook voltage probe in the unity-gain wire, DC closed. INN is a gate, so the single
* injection is exact: T = -v(out)/v(inn).
Vin inp 0 1.2
X1 vdd 0 inp inn out ib rbuf
Vprobe inn out dc 0 ac 1

* ---- load: sensor at full scale, pins, ca's inputs, stmux ----
Cx out inx 0.48p
Cr out inr 0.19p
Cpv out 0 1p
Cpx inx 0 1p
Cpr inr 0 1p
Rx inx 0 50k
Rr inr 0 50k
Cst out 0 0.2p

* three input levels span the ramp's window over the corners (0.52 to 1.33 V)
.control
set num_threads=1
op
set lv1 = 0.5
set lv2 = 0.9
set lv3 = 1.35
set pms = ""
set ugs = ""
set gs = ""
foreach vi $lv1 $lv2 $lv3
  alter vin dc = $vi
  ac dec 40 1 1g
  let tl = -v(out)/v(inn)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac g0 find tdb at=10
  meas ac ugf when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  set pms = ( $pms "$&pm" )
  set ugs = ( $ugs "$&ugf" )
  set gs = ( $gs "$&g0" )
end
compose pmv values $pms
compose ugv values $ugs
compose gv values $gs
let pm_deg = vecmin(pmv)
let ugf_hz = vecmin(ugv)
let gain_db = vecmin(gv)
print pm_deg
print ugf_hz
print gain_db
.endc
.end
