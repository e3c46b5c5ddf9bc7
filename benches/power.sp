* capwidth power bench: supply power of the whole IP in normal operation, at dC = 0.145 pF
* Whole circuit as transistors (schematic). The supply current is averaged over the last two whole
* clock periods, after the loop has settled; the bench's own sources (clock, pins) are not counted.
.param vdd=1.8
.param vsup={vdd}
.param dcx=0.145p
.include normal.inc
.include settle.inc
.tran 20n 300u
.meas tran iavg avg i(vdd) from=200u to=300u
.meas tran power_uw param='-iavg*vsup*1e6'
.end
