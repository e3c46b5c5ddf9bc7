* Start near the settled state (architecture, "Budgets beyond the table": CI time). A start state
* is a guess, not a result: each bench then runs whole periods until the loop has settled, and the
* pulse-width post prints settle_ns, the change of the width over the last period.
* - The servo's hold nodes VH and VH1 and the ramp VR start where the servo settles
*   at this corner (benches/own/servo.sp, 15 periods from power-up: VH 0.728, 0.912, 0.560 V and
*   VR at the bottom of its fall, 0.62, 0.73, 0.52 V, at tt, slow, fast; the corner is told by its
*   supply {vdd}).
* - The integrator starts at the CK rise's settled vd: VL less phase C's fall,
*   vd0 = -6 mV - 1/2 (dI - IM - Isig) (T/2 - tau) / CI with dI 26 nA, IM 10.5 nA, CI 1.5 pF,
*   Isig = dC 0.6 V / 25 us and tau = 5 us + 17.5 us dC / 0.29 pF, around a common mode of 0.76 V.
.param ic_vh = {vdd < 1.7 ? 0.912 : (vdd > 1.9 ? 0.560 : 0.728)}
.param ic_vr = {vdd < 1.7 ? 0.73 : (vdd > 1.9 ? 0.52 : 0.62)}
.param ic_tau = {5u + 17.5u * dcx / 0.29p}
.param ic_vd = {-6m - 0.5 * (26n - 10.5n - dcx * 0.6 / 25u) * (25u - ic_tau) / 1.5p}
.ic v(xdut.xramp.vh)={ic_vh} v(xdut.xramp.vh1)={ic_vh} v(xdut.xramp.vr)={ic_vr}
.ic v(xdut.outp)={0.76 + ic_vd / 2} v(xdut.outn)={0.76 - ic_vd / 2}
