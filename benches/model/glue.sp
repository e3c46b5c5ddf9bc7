capwidth model glue: length of the equalising pulse
* ------------------------------------------------------------------------------------------------
* glue.sp  clip detector with no pulse in any period
* ------------------------------------------------------------------------------------------------

* Q is held low, so no phase B has a pulse and EQ fires after every CK rise for the one-shot's
* length. CK through 1 kOhm with 5 ns edges; EQ and SIM carry ca's gates (10 fF).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vck ckd 0 pulse(0 {vdd} 0 5n 5n {25u-5n} 50u)
rck ckd ck 1k
xg vdd 0 ck 0 0 out sim simb ckb testb eq eqb glue
ceq eq 0 10f
csim sim 0 10f
cout out 0 100f

.control
save v(eq) v(vdd)
tran 20n 100u
let half = v(vdd)[0] / 2
meas tran t1 when v(eq)=half rise=1 td=50u
meas tran t2 when v(eq)=half fall=1 td=50u
let eq_us = 1e6 * (t2 - t1)
print eq_us
.endc
.end
