capwidth input: loop gain and phase margin of the regulated common-gate inputs (ca_in)
* ---------------------------------------------------------------------------------------------
* input.sp  input loop margin with the sensor and 1 pF pins
* ---------------------------------------------------------------------------------------------
* One ca_in per sensor pin, each loop opened in its GO-GI wire by a Middlebrook double injection
* (voltage, then current; T = (Tv Ti - 1) / (Tv + Ti + 2)), DC closed. Bias lines as made in
* ca. X carries CX = 0.48 pF, the self-test CXT = 0.29 pF and the sensor's largest current into
* the pin (lowest common-gate current); R carries CR and CRT = 0.19 pF each. Each pin has 1 pF.
* Each drain sees a mirror diode as through MODn in ca. pm_deg is the lower of the two.
.param vdd=1.8
.options num_threads=1
* Schematic figure: the extracted ca_core has no GO-GI wire to open, so ca_in comes from spice/.
.include ../spice/ca_in.spice
vdd vdd 0 {vdd}
vvs vs 0 0.85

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

* ---- input X ----
cx vs inx 0.48p
cxt vs inx 0.29p
cpx inx 0 1p
iinx 0 inx 11.5n
xinx vdd 0 inx dx ax bx vbs vbr vbp ca_in
vprx ax bx dc 0 ac 1
iprx 0 ax dc 0 ac 0
xlxa dx  dx lxa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlxb lxa dx lxb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlxc lxb dx lxc vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlxd lxc dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- input R ----
cr vs inr 0.19p
crt vs inr 0.19p
cpr inr 0 1p
xinr vdd 0 inr dr ar br vbs vbr vbp ca_in
vprr ar br dc 0 ac 1
iprr 0 ar dc 0 ac 0
xlra dr  dr lra vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlrb lra dr lrb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlrc lrb dr lrc vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlrd lrc dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
op
print v(inx) v(inr) v(ax) v(ar) v(dx) v(dr)

* voltage injection
ac dec 20 10 100meg
let tvx = -v(ax)/v(bx)
let tvr = -v(ar)/v(br)
set p1 = $curplot

* current injection
alter vprx acmag=0
alter vprr acmag=0
alter iprx acmag=1
alter iprr acmag=1
ac dec 20 10 100meg
let tix = 1/i(vprx) - 1
let tir = 1/i(vprr) - 1
let tvx2 = {$p1}.tvx
let tvr2 = {$p1}.tvr
let tx = (tvx2*tix - 1)/(tvx2 + tix + 2)
let tr = (tvr2*tir - 1)/(tvr2 + tir + 2)
let magx = db(tx)
let magr = db(tr)
let phx = 180*cph(tx)/pi
let phr = 180*cph(tr)/pi
meas ac gdc_x find magx at=10
meas ac gdc_r find magr at=10
meas ac fu_x when magx=0
meas ac fu_r when magr=0
meas ac phu_x find phx when magx=0
meas ac phu_r find phr when magr=0
let pm_x = 180+phu_x
let pm_r = 180+phu_r
let pm_deg = pm_x
if pm_r < pm_x
  let pm_deg = pm_r
end
print gdc_x gdc_r fu_x fu_r pm_x pm_r pm_deg
.endc
.end
