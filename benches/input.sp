capwidth input: loop gain and phase margin of the regulated common-gate inputs (ca_in)
* One ca_in per sensor input, each loop opened at its booster-output wire (GO - GI, the wire that
* closes it in ca) by a Middlebrook double-injection probe (series voltage, shunt current; two AC
* runs; T = (Tv Ti - 1) / (Tv + Ti + 2)), DC closed. The summing node S reaches the sensor pin
* through an on MODn switch (kit NMOS, W 0.42 / L 0.15, gate at VDD). INX: CX = 0.48 pF (full
* scale) and 1 pF pin, at the smallest common-gate current (the sensor's 11.5 nA into S, no
* sinks: I(cg) = 38.5 nA, lowest gm, slowest source-follower pole). INR: CR = 0.19 pF and 1 pF
* pin, at the largest (40 nA of sinks on S). Loads: each D into a PMOS mirror diode as in ca
* (2 x W 2 / L 20); bias lines from a 50 nA NMOS unit and a 12.5 nA PMOS unit as in ca.
* pm_deg is the lower of the two inputs.
* Schematic figure: the loop is opened in ca_in as spice/ draws it, since the extracted ca_core
* has no GO - GI wire to open.
.param vdd=1.8
.options num_threads=1
.include ../spice/ca_in.spice
VDD vdd 0 {vdd}
VVS vs 0 0.85
* bias lines as made in ca
IBN vdd vbn 50n
XBN1 vbn vbn bn1 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 bn1 vbn bn2 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 bn2 vbn 0   0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP vbp 0 12.5n
XBP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- input X ----
CX vs inx 0.48p
CPX inx 0 1p
XSWX inx vdd sx 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
IINX 0 sx 11.5n
XINX vdd 0 sx dx ax bx vbn vbp ca_in
VPRX ax bx DC 0 AC 1
IPRX 0 ax DC 0 AC 0
XLX1 lx1 dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLX2 dx  dx lx1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input R ----
CR vs inr 0.19p
CPR inr 0 1p
XSWR inr vdd sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
ISNR sr 0 40n
XINR vdd 0 sr dr ar br vbn vbp ca_in
VPRR ar br DC 0 AC 1
IPRR 0 ar DC 0 AC 0
XLR1 lr1 dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR2 dr  dr lr1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
print v(sx) v(sr) v(ax) v(ar) v(dx) v(dr)
* run 1: voltage injection
ac dec 20 10 1g
let tvx = -v(ax)/v(bx)
let tvr = -v(ar)/v(br)
set p1 = $curplot
* run 2: current injection
alter VPRX acmag=0
alter VPRR acmag=0
alter IPRX acmag=1
alter IPRR acmag=1
ac dec 20 10 1g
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
