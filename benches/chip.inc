* ---------------------------------------------------------------------------------------------
* chip.inc  whole IP with its sensor, clock, trim pins and loads
* ---------------------------------------------------------------------------------------------

.include ../spice/capwidth.spice

.param per=50u
.param cpinx=1p
.param cpinr=1p
* the including deck sets vsup and dcx (CX - CR)
vdd vdd 0 {vsup}
* CK 20 kHz, rising at t = 0; TEST from the deck's node testd
vck ckd 0 pulse(0 {vsup} 0 5n 5n {per/2-5n} {per})
rck ckd ck 1k
rtst testd test 1k
* OT = 16: OT4 high; GT = 8: GT3 high
rot4 vdd ot4 1k
rot3 ot3 0 1k
rot2 ot2 0 1k
rot1 ot1 0 1k
rot0 ot0 0 1k
rgt3 vdd gt3 1k
rgt2 gt2 0 1k
rgt1 gt1 0 1k
rgt0 gt0 0 1k
xdut vdd 0 ck test ot0 ot1 ot2 ot3 ot4 gt0 gt1 gt2 gt3 vs inx inr out capwidth
* off-chip MEMS sensor, 1 pF from each terminal to ground, 100 fF on OUT
csx vs inx {0.19p+dcx}
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 {cpinx}
cpr inr 0 {cpinr}
cout out 0 100f
