* step -- 100 periods of the whole circuit tracking a pressure step
* ---------------------------------------------------------------------------------------------
* step.sp  whole circuit tracking a pressure step
* ---------------------------------------------------------------------------------------------

* Whole circuit as transistors, typical codes. The sensor follows a clamped-plate model,
* CX(p) = CR artanh(sqrt(u)) / sqrt(u) with u = p / 1.6444 atm (Integrated pressure sensors,
* section 1.3). The pressure is 0.4 atm, steps to 1.2 atm at period 30 and back at period 65, each
* edge 20 us long. OUT, the pressure, CK and EQ go to step.txt; the post lists every whole pulse.
.param vdd=1.8
.param vsup={vdd}
.param cx_low={0.19p * atanh(sqrt(0.4 / 1.6444)) / sqrt(0.4 / 1.6444)}
.param dcx={cx_low - 0.19p}
.include ../normal.inc
.include ../settle.inc

* ---- sensor: the charge of CX beyond its 0.4 atm value ----
* The 0.4 atm part is chip.inc's fixed capacitor csx. The rest moves with the pressure and is
* written as a charge, so that a moving plate keeps charge and current consistent.
.func cxp(p) {0.19p * atanh(sqrt(p / 1.6444)) / sqrt(p / 1.6444)}
vpress press 0 pwl(0 0.4 1500u 0.4 1520u 1.2 3250u 1.2 3270u 0.4)
bsx vs inx i = ddt((cxp(v(press)) - cx_low) * v(vs, inx))

.control
set wr_singlescale
set wr_vecnames
save v(out) v(press) v(ck) v(xdut.eq) v(xdut.outp) v(xdut.outn) v(xdut.q) v(xdut.ckb)
save v(xdut.xglue.hb) v(xdut.xglue.s) v(xdut.xglue.p) v(vs) v(xdut.vs_int)
save v(xdut.xramp.vr) v(xdut.xramp.vh) v(xdut.xramp.vh1)
tran 20n 5000u
wrdata step.txt v(out) v(press) v(ck) v(xdut.eq)
wrdata step_nodes.txt v(xdut.outp) v(xdut.outn) v(xdut.q) v(xdut.eq) v(xdut.xglue.hb) v(xdut.xglue.s)
+ v(xdut.xglue.p) v(vs) v(xdut.vs_int) v(xdut.xramp.vr) v(xdut.xramp.vh) v(xdut.xramp.vh1) v(xdut.ckb)
.endc
.end
