* ------------------------------------------------------------------------------------------------
* coded.inc  whole IP in normal operation at trim codes ot, gt
* ------------------------------------------------------------------------------------------------

* The sensor, clock and loads are those of benches/chip.inc. The including deck sets vsup, dcx,
* ot and gt, and the start state follows the width that the codes give.
.include ../../spice/capwidth.spice
.param per=50u
vdd vdd 0 {vsup}
vck ckd 0 pulse(0 {vsup} 0 5n 5n {per/2-5n} {per})
rck ckd ck 1k
vtst testd 0 0
rtst testd test 1k

* ---- trim pins, static, through 1 kOhm ----
vot0 ot0d 0 {vsup * (floor(ot / 1)  - 2 * floor(ot / 2))}
vot1 ot1d 0 {vsup * (floor(ot / 2)  - 2 * floor(ot / 4))}
vot2 ot2d 0 {vsup * (floor(ot / 4)  - 2 * floor(ot / 8))}
vot3 ot3d 0 {vsup * (floor(ot / 8)  - 2 * floor(ot / 16))}
vot4 ot4d 0 {vsup * (floor(ot / 16) - 2 * floor(ot / 32))}
vgt0 gt0d 0 {vsup * (floor(gt / 1)  - 2 * floor(gt / 2))}
vgt1 gt1d 0 {vsup * (floor(gt / 2)  - 2 * floor(gt / 4))}
vgt2 gt2d 0 {vsup * (floor(gt / 4)  - 2 * floor(gt / 8))}
vgt3 gt3d 0 {vsup * (floor(gt / 8)  - 2 * floor(gt / 16))}
rot0 ot0d ot0 1k
rot1 ot1d ot1 1k
rot2 ot2d ot2 1k
rot3 ot3d ot3 1k
rot4 ot4d ot4 1k
rgt0 gt0d gt0 1k
rgt1 gt1d gt1 1k
rgt2 gt2d gt2 1k
rgt3 gt3d gt3 1k

xdut vdd 0 ck test ot0 ot1 ot2 ot3 ot4 gt0 gt1 gt2 gt3 vs inx inr out capwidth
csx vs inx {0.19p+dcx}
csr vs inr 0.19p
cpvs vs 0 1p
cpx inx 0 1p
cpr inr 0 1p
cout out 0 100f

* ---- start state ----
* pedestal 262.5 ns a code from 5 us at OT = 16, span 1.5 % a code down from 17.5 us at GT = 8
.param tic    = {vdd < 1.7 ? -40 : (vdd > 1.9 ? 85 : 27)}
.param ic_tau = {min(5u + 262.5n * (ot - 16) + 17.5u * (1 - 0.015 * (gt - 8)) * dcx / 0.29p, 25u)}
.include ../start.inc
