* ------------------------------------------------------------------------------------------------
* start.inc  whole-circuit start state near balance for a given width
* ------------------------------------------------------------------------------------------------

* ---- run length ----
* The including file sets ic_tau (the width at balance) and tic. A start state is a guess, so each
* bench runs settle_periods whole periods and pwmeas checks that the width is steady.
.param settle_periods = 10
.csparam tstop = {settle_periods * 50u}
.csparam tlast = {(settle_periods - 2) * 50u}
.csparam vsup_value = {vsup}

* ---- circuit values ----
* CI and the steered currents of ca, the comparator's low trip point and the outputs' common mode
.param ic_ci  = 0.913p
.param ic_di  = 25n
.param ic_im  = 9.9n
.param ic_vl  = -1.2m
.param ic_cm  = 0.684

* ---- servo hold nodes and the ramp's foot ----
* Values at a CK rise, from benches/own/servo.sp at 27 C, moved by
* their temperature coefficients. The process is read from the kit's corner shift of the lvt NMOS
* threshold (+19 mV at ss, -19 mV at ff), as in ramp_ic.inc: the supply cannot name the corner once
* a deck or a crossing moves it.
.param ic_dvt = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
.param ic_vh  = {(ic_dvt > 0.01 ? 0.779 : (ic_dvt < -0.01 ? 0.670 : 0.724)) - 1.94m * (tic - 27)}
.param ic_vr  = {(ic_dvt > 0.01 ? 0.652 : (ic_dvt < -0.01 ? 0.587 : 0.613)) - 1.18m * (tic - 27)}

* ---- integrator at the CK rise ----
* VL less phase C's fall over T/2 - tau, with Isig = dC 0.6 V / 25 us, plus a term linear in dC.
* ic_ci was fitted to the settled CK-rise levels of the whole circuit at tt, ten periods (vd =
* -168 mV at dC = 0 and -31 mV at full scale). The linear term is fitted to the first width of
* the nl run at tt: with 0 and -17 mV the first pulse came out 2.0 us long at dC = 0, 1.1 us at
* 0.0725 pF and right at 0.145 pF, and the loop still drifted 14 ns over the last periods. With
* -29 and +41 mV the first width at dC = 0 is 4.77 us against 4.78 settled. The term fades out
* below 5 us, because a narrow pulse needs vd above VH at the first CK fall: started 15 mV too
* low, the narrowest case at slow lost its first pulse, flagged a range fault and took eight
* periods to come back. Fit again when the current amplifier changes. vd must start below VL,
* because above VH Q starts high, H flags a clipped pulse at the first CK rise, and EQ empties CI.
.param ic_first_0  = -29m
.param ic_first_fs = 41m
.param ic_vd = {min(ic_vl - 0.5 * (ic_di - ic_im - dcx * 0.6 / 25u) * max(25u - ic_tau, 0) / ic_ci
+ + (ic_first_0 + ic_first_fs * dcx / 0.29p) * min(ic_tau / 5u, 1), ic_vl - 1m)}

.ic v(xdut.xramp.vh)={ic_vh} v(xdut.xramp.vh1)={ic_vh} v(xdut.xramp.vr)={ic_vr}
.ic v(xdut.outp)={ic_cm + ic_vd / 2} v(xdut.outn)={ic_cm - ic_vd / 2}

* ---- clip detector ----
* Both flags start clear and S set, as a part that has run a while holds them. Left to the
* operating point, the sampled nodes can start in either state and fire one equalising pulse that
* costs the run several periods.
.ic v(xdut.xglue.hb)={vsup} v(xdut.xglue.s)={vsup}
