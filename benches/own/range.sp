* range: closed-loop widths at the ends of both trims and of dC
* ------------------------------------------------------------------------------------------------
* range.sp  width range over OT, GT and dC
* ------------------------------------------------------------------------------------------------

* Whole circuit as transistors. rcase 0 to 7 picks OT 0 or 31, GT 0 or 15 and dC 0 or 0.29 pF
* (bits 2, 1, 0), so that make range runs the eight cases side by side. Each runs settle_periods
* from the start state of its codes. The post prints whether the last four periods held one clean
* pulse each, and the settled width.
.param vdd   = 1.8
.param vsup  = {vdd}
.param rcase = 0
.param ot    = {31 * floor(rcase / 4)}
.param gt    = {15 * (floor(rcase / 2) - 2 * floor(rcase / 4))}
.param dcx   = {0.29p * (rcase - 2 * floor(rcase / 2))}
.include coded.inc

* The OT = 0 cases decay as slowly as the narrow bench's, so they run as long.
.param settle_periods = 16

.csparam range_case = {rcase}

.control
echo "range_case = $&range_case"
set wr_singlescale
set wr_vecnames
save v(out) v(ck) v(xdut.eq)
tran 20n $&tstop
wrdata range.txt v(out) v(ck) v(xdut.eq)
.endc
.end
