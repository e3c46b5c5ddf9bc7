* Start near the settled state (architecture, "Budgets beyond the table": CI time). A start state
* is a guess, not a result: each bench then runs whole periods until the loop has settled, and the
* pulse-width post prints settle_ns, the change of the width over the last period.
* - The servo's hold nodes VH and VH1, and the ramp VR at the foot of its fall (where it is at a
*   CK rise), start where the servo settles (benches/own/servo.sp, 15 periods from power-up, at
*   tt, slow and fast and -40 to 85 C): VH = 0.724, 0.779, 0.670 V at 27 C for tt, slow, fast,
*   -1.94 mV/C; VR = 0.613, 0.652, 0.587 V at 27 C, -1.18 mV/C. The corner is told by its supply
*   {vdd}; tic is the temperature, the corner's own unless a deck that sweeps it sets tic too.
* - The integrator starts at the CK rise's settled vd: VL less phase C's fall,
*   vd0 = -6 mV - 1/2 (dI - IM - Isig) (T/2 - tau) / CI with dI 26 nA, IM 10.5 nA, CI 1.5 pF,
*   Isig = dC 0.6 V / 25 us and tau = 5 us + 17.5 us dC / 0.29 pF, around a common mode of 0.76 V.
.param tic = {vdd < 1.7 ? -40 : (vdd > 1.9 ? 85 : 27)}
.param ic_vh = {(vdd < 1.7 ? 0.779 : (vdd > 1.9 ? 0.670 : 0.724)) - 1.94m * (tic - 27)}
.param ic_vr = {(vdd < 1.7 ? 0.652 : (vdd > 1.9 ? 0.587 : 0.613)) - 1.18m * (tic - 27)}
.param ic_tau = {5u + 17.5u * dcx / 0.29p}
.param ic_vd = {-6m - 0.5 * (26n - 10.5n - dcx * 0.6 / 25u) * (25u - ic_tau) / 1.5p}
.ic v(xdut.xramp.vh)={ic_vh} v(xdut.xramp.vh1)={ic_vh} v(xdut.xramp.vr)={ic_vr}
.ic v(xdut.outp)={0.76 + ic_vd / 2} v(xdut.outn)={0.76 - ic_vd / 2}
