# Own runs beside the rows: first results

The project's own benches (make targets; signoff/capwidth.toml lists them as benches that no row
uses). Every figure is from the schematic, simulated by `signoff sim signoff/capwidth.toml BENCH
--corner ...` on 2026-12-22 with the netlists committed with this page, unless a line says
otherwise. Corners: tt 1.8 V 27 C; slow ss 1.62 V -40 C res/cap high; fast ff 1.98 V 85 C res/cap low.

## R2, R3: input resistance and buffer lag (`make rin`, `make buflag`)

| figure | tt | slow | fast | aim |
|---|---|---|---|---|
| Rin of the worse input, MODn included (kOhm) | 7.9 | 26.1 | 7.2 | <= 50 |
| summing-node voltage (V) | 0.511 | 0.583 | 0.449 | >= 0.35 |
| buffer lag on a 0.6 V / 25 us ramp (ns) | 46.5 | 49.6 | 43.1 | <= 50 |
| buffer error at the top / bottom of the swing (mV) | -1.5 / +1.8 | -2.2 / +1.7 | -0.7 / +2.7 | |

## R4: leakage at the fast corner (`make leak`)

Differential leakage on the current amplifier's inputs and outputs, ca + cmfb with bench sinks:
7.8 pA in the worst steering state (1.7, 3.9 and 2.4 pA in states A, B, C; 3.9 pA on CI). The
budget is 7 pA: **over by 0.8 pA** (about 0.04 % FS a period). The sinks of ramp, mdac and pdac are
not in this bench; pdac's own off-leakage at ff 85 C is 9.4 pA (`make trim`), 4 % of its LSB.

## R5: servo settling (`make servo`)

From power-up (VDD rising in 10 us, bias as transistors), 15 periods, at each corner and (run with
`--at temp=-40,-10,27,55,85`) at five temperatures. Swing in the last period, periods to settle
within 1 %, largest period-to-period change of Iramp over the last five periods:

| corner, temperature | swing (V) | settle (periods) | dither (%) | IRM / I(discharge) |
|---|---|---|---|---|
| tt 27 C | 0.608 | 6 | 1.0 | 0.998 |
| slow -40 C | 0.596 | 11 | 0.94 | 0.998 |
| fast 85 C | 0.610 | 8 | 3.8 | 1.029 |
| tt -40 / 85 C | 0.598 / 0.612 | 5 / 6 | 0.84 / 0.03 | 0.998 / 0.999 |
| slow 85 C | 0.618 | 6 | 0.60 | 0.999 |
| fast -40 / 27 / 55 C | 0.602 / 0.606 / 0.608 | 6 / 7 / 7 | 1.2 / 0.56 / 3.2 | 0.999 / 0.964 / 1.032 |

Misses of the plan: 11 periods at slow -40 C (aim 10), a dither of 3.2 to 3.8 % at ff 55 and 85 C
(aim 1 %: Iramp alternates period to period there; the benches average two pulses), and IRM off by
3 % at fast. Ramp + buffer current: 4.1 uA at tt (aim 4 uA).

## R7: trim steps (`make trim`)

Run before pdac's fixed units went from 3 to 1 (doc/failures.md); mdac's figures hold, pdac's
steps hold, its absolute Iped at a code is now two units less.

| figure | tt | slow | fast |
|---|---|---|---|
| IM at GT = 8 (nA, IRM = 99 nA from the bench) | 9.94 | 9.90 | 9.96 |
| span change at GT = 0 / 15 (%) | +11.9 / -10.4 | +11.9 / -10.4 | +11.9 / -10.4 |
| span step 0->1, 8->9, 14->15 (%) | 1.33, 1.49, 1.63 | 1.33, 1.49, 1.63 | 1.33, 1.49, 1.63 |
| pedestal step at 0->1, 16->17, 30->31 (% FS) | 1.54 | 1.52 | 1.56 |
| IM and Iped change over 0.35 to 0.7 V at the port (%) | 0.12, 0.12 | 0.11, 0.11 | 0.14, 0.17 |

The step 1 - IM(n)/IM(n+1) grows from 1.33 to 1.63 % over the range, as the plan's span law
S8 (1 - 0.015 (GT - 8)) gives; each step is 1/67 of the nominal span.

## R9: the clip detector (`make glue`)

Truth table of glue at tt: 0 errors. The bench clips a pulse at 150 us and drops one at 225 us;
EQ fires at the next CK rises (150 and 250 us) and nowhere else, 1.56 us wide. OUT follows CK by
0.74 ns and rises in 1.37 ns into 100 fF; no glitch on OUT at CK edges (1 uV).

Recovery of the whole loop (`make windup`, tt, dC = 0.145 pF, settled width about 13.75 us; the
pulses after the input returns, in us):

| disturbance | pulses after the return | error after 3 periods |
|---|---|---|
| below range as an open CX pin acts on the charge (dC = -0.19 pF), 50 to 150 us | 20.04, 16.03, 14.58, 14.04, 13.86, 13.77 | about +0.8 us (4.7 % FS) |
| over-range, dC = 0.405 pF, 50 to 150 us (the pulse clips at 25 us) | 19.91, 15.98, 14.57, 14.04, 13.85, 13.77 | about +0.8 us (4.7 % FS) |
| CK stopped low 50 to 250 us | 25.0, 22.53, 18.56, 16.16 | +4.8 us after 3, +2.4 us after 4 |

The loop comes back each time and never locks up, but it decays at its natural rate (about 0.37
a period) from where the equalising pulse leaves it: within 1 % FS only after 5 periods from a
range fault and later after a stopped CK, against the plan's 3 periods (signoff/pending).

## Comparator (`make comp`)

Hysteresis over input common mode 0.6 to 1.1 V: 11.0 to 11.9 mV at tt, 10.2 to 11.2 mV at slow,
7.6 to 8.1 mV at fast, centred within 3 uV; delay at 3 mV/us 388 to 403 ns (tt); 1.9 to 2.0 uA.

## Self-test mux and sequencer (`make stmux`, `make seqcosim`)

stmux at tt: the drive changes at the CK rise after TEST rises (120 us for TEST at 110 us); lag of
the follower switch 1.5 ns (VS) and 0.45 ns (VT); held nodes within 13 uV. The sequencer through
d_cosim with an ideal 11.034 us PWM: count 352, TEST high for 800 us, DONE at 854 us.

## Current amplifier slopes (`make slopes`)

ca_core with bench sinks (25/10/4 nA) and a 0.6 V triangle on the sensor, tt: vd's slope in phases
A, B, C is 7.75, -8.21 and -2.34 mV/us against 7.45, -8.05 and -2.31 expected (+4.0, +2.0,
+1.4 %); the whole period's charge is within -0.9 %. Effective CI 1.74 pF.

## Demo (`make demo`)

The whole circuit at tt over the sensor's pressure range (clamped-plate model, CR = 0.19 pF):

| pressure (atm) | CX (pF) | pulse width (us) |
|---|---|---|
| 0 | 0.190 | 5.04 |
| 0.4 | 0.208 | 6.12 |
| 0.8 | 0.235 | 7.71 |
| 1.2 | 0.283 | 10.59 |
| 1.6 | 0.480 | 22.51 |
