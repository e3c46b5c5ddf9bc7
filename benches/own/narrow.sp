* narrow: the narrowest width (OT = 0, GT = 8, dC = 0) in closed loop
* ------------------------------------------------------------------------------------------------
* narrow.sp  one clean settled pulse a period at OT = 0
* ------------------------------------------------------------------------------------------------

* Whole circuit as transistors. The post prints clean = 1 when each of the last four periods holds
* exactly one whole pulse and EQ never rises in them, and the settled width_us.
.param vdd  = 1.8
.param vsup = {vdd}
.param dcx  = 0
.param ot   = 0
.param gt   = 8
.include coded.inc

* At slow the first pulse comes out near 1.25 us and decays about 0.6 a period, so ten periods
* leave it some 15 ns from settled. Sixteen periods settle every corner.
.param settle_periods = 16

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ck) v(xdut.eq) v(xdut.outp) v(xdut.outn)
tran 20n $&tstop
wrdata narrow.txt v(out) v(ck) v(xdut.eq)
let vd = v(xdut.outp) - v(xdut.outn)
wrdata narrow_vd.txt vd
.endc
.end
