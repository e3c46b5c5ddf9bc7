* pins -- pedestal and full-scale width against 0 to 5 pF on INX and INR
* ---------------------------------------------------------------------------------------------
* pins.sp  widths against 0 to 5 pF pins
* ---------------------------------------------------------------------------------------------

* Whole circuit as transistors, typical codes. pcase 0 to 9 picks dC 0 (0 to 4) or 0.29 pF (5 to 9)
* and the pins (INX, INR) = (1, 1), (0, 0), (5, 5), (0, 5), (5, 0) pF, so that make pins runs the
* cases side by side. Each runs from near the settled state and writes OUT; the post prints the
* settled width, which doc/own-runs.md compares with the 1 pF case.
.param vdd   = 1.8
.param vsup  = {vdd}
.param pcase = 0
.param pk    = {pcase - 5 * floor(pcase / 5)}
.param dcx   = {0.29p * floor(pcase / 5)}
.include ../normal.inc
.include ../settle.inc
.csparam pin_x = {pk == 0 ? 1p : (pk == 1 ? 1f : (pk == 2 ? 5p : (pk == 3 ? 1f : 5p)))}
.csparam pin_r = {pk == 0 ? 1p : (pk == 1 ? 1f : (pk == 2 ? 5p : (pk == 3 ? 5p : 1f)))}

.csparam pins_case = {pcase}

.control
echo "pins_case = $&pins_case"
set wr_singlescale
set wr_vecnames
set cxs = "$&pin_x"
set crs = "$&pin_r"
alterparam cpinx = $cxs
alterparam cpinr = $crs
reset
save v(out) v(ck) v(xdut.eq)
tran 20n $&tstop
wrdata pins.txt v(out) v(ck) v(xdut.eq)
.endc
.end
