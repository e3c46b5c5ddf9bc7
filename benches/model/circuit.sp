capwidth model circuit: the whole IP at dC = 0.15 pF
* ------------------------------------------------------------------------------------------------
* circuit.sp  whole circuit, as benches/temp.sp at the corner's temperature
* ------------------------------------------------------------------------------------------------

* The whole IP as transistors at typical codes, from the start state of settle.inc, for its ten
* periods. OUT, CK, EQ and vd go to circuit.txt.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vsup = {vdd}
.param dcx  = 0.15p
.include $RUN/benches/normal.inc
.include $RUN/benches/settle.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ck) v(xdut.eq) v(xdut.outp) v(xdut.outn)
tran 20n $&tstop
let vd = v(xdut.outp) - v(xdut.outn)
wrdata circuit.txt v(out) v(ck) v(xdut.eq) vd
.endc
.end
