* capwidth power bench: supply power of the whole IP in normal operation, at dC = 0.145 pF
* ---------------------------------------------------------------------------------------------
* power.sp  supply power at typical
* ---------------------------------------------------------------------------------------------

.param vdd  = 1.8
.param vsup = {vdd}
.param dcx  = 0.145p
.include normal.inc
.include settle.inc

* averaged over the last two periods; the bench's own sources are not counted
.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 20n $&tstop
wrdata power.txt v(out)
meas tran iavg avg i(vdd) from=$&tlast to=$&tstop
let power_uw = -iavg * vsup_value * 1e6
echo "power_uw = $&power_uw"
.endc
.end
