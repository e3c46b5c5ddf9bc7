* capwidth bench environment: the whole IP with its sensor, clock, trim pins and loads.
* Included by the whole-circuit decks, which set the parameters:
*   vsup  supply (the corner's {vdd} unless the deck sweeps it)
*   dcx   CX - CR of the sensor (CR = 0.19 pF)
* The sensor is the bench's (a MEMS part off chip): CX and CR on the common node VS, 1 pF from each
* terminal to ground (pins and board). CK is 20 kHz through 1 kOhm with 5 ns edges, rising at t = 0.
* TEST is driven from the deck's node testd through 1 kOhm. Trim pins are static at the typical codes, OT = 16 and GT = 8, tied through 1 kOhm. OUT carries a
* 100 fF pin load.
.include ../spice/capwidth.spice
.param per=50u
.param cpinx=1p
.param cpinr=1p
vdd vdd 0 {vsup}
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
csx vs inx {0.19p+dcx}
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 {cpinx}
cpr inr 0 {cpinr}
cout out 0 100f
