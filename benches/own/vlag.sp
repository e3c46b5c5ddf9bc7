* vlag: vd's lag behind its phase-B line after the CK fall
* ------------------------------------------------------------------------------------------------
* vlag.sp  integrator lag at the CK fall
* ------------------------------------------------------------------------------------------------

* OT = 31 so that phase B lasts about 9 us. OT = 31 steps Iped by more than OT = 0 does, so the
* lag read here errs high for the narrowest width.

.param vdd  = 1.8
.param vsup = {vdd}
.param dcx  = 0
.param ot   = 31
.param gt   = 8
.include coded.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ck) v(xdut.eq) v(xdut.outp) v(xdut.outn)
tran 20n $&tstop
wrdata vlag.txt v(out) v(ck) v(xdut.eq)
let vd = v(xdut.outp) - v(xdut.outn)

* ---- phase-B line ----
let tfall = tstop - 25u
let tb1 = tfall + 5u
let tb2 = tfall + 8.5u
let tb05 = tfall + 0.5u
let ta1 = tfall - 13u
let ta2 = tfall - 1u
meas tran vfall find vd at=$&tfall
meas tran vb1 find vd at=$&tb1
meas tran vb2 find vd at=$&tb2
meas tran v05 find vd at=$&tb05
meas tran va1 find vd at=$&ta1
meas tran va2 find vd at=$&ta2
let slope_b = (vb1 - vb2) / 3.5u
let slope_a = (va2 - va1) / 12u
let line_fall = vb1 + slope_b * 5u
let v_lag_mv = 1000 * (line_fall - vfall)
let v_lag_05_mv = 1000 * (v05 - (vfall - slope_b * 0.5u))
let slope_a_mv_us = 1e-3 * slope_a
let slope_b_mv_us = 1e-3 * slope_b
let vd_fall_mv = 1000 * vfall
echo "v_lag_mv = $&v_lag_mv"
echo "v_lag_05_mv = $&v_lag_05_mv"
echo "slope_a_mv_us = $&slope_a_mv_us"
echo "slope_b_mv_us = $&slope_b_mv_us"
echo "vd_at_ck_fall_mv = $&vd_fall_mv"
.endc
.end
