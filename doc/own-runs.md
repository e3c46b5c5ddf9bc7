# Own runs beside the rows: first results

The project's own benches are make targets, which signoff/capwidth.toml lists as benches that no
row uses. Every figure is from the schematic, simulated by `signoff sim signoff/capwidth.toml BENCH
--corner ...` on 2026-12-22 with the netlists committed with this page, unless a line says
otherwise. Corners: tt 1.8 V 27 C; slow ss 1.62 V -40 C res/cap high; fast ff 1.98 V 85 C res/cap low.

## 1. R2, R3: input resistance and buffer lag (`make rin`, `make buflag`)

| figure | tt | slow | fast | aim |
|---|---|---|---|---|
| Rin of the worse input, MODn included (kOhm) | 7.9 | 26.1 | 7.2 | <= 50 |
| summing-node voltage (V) | 0.511 | 0.583 | 0.449 | >= 0.35 |
| buffer lag on a 0.6 V / 25 us ramp (ns) | 46.5 | 49.6 | 43.1 | <= 50 |
| buffer error at the top / bottom of the swing (mV) | -1.5 / +1.8 | -2.2 / +1.7 | -0.7 / +2.7 | |

## 2. R4: leakage at the fast corner (`make leak`)

Differential leakage on the current amplifier's inputs and outputs, ca + cmfb with bench sinks:
7.8 pA in the worst steering state (1.7, 3.9 and 2.4 pA in states A, B, C; 3.9 pA on CI). The
budget is 7 pA: **over by 0.8 pA** (about 0.04 % FS a period). A rerun on 2026-12-24 (schematic ca_core,
bias from the bias cell) gives 8.3 pA, with 4.15, 2.37 and 3.56 pA on CI in states A, B and C. The sinks of ramp, mdac and pdac are
not in this bench; pdac's own off-leakage at ff 85 C is 9.4 pA (`make trim`), 4 % of its LSB.

## 3. R5: servo settling (`make servo`)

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

## 4. R7: trim steps (`make trim`)

Run before pdac's fixed units went from 3 to 1 (Design failures); mdac's figures hold, pdac's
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

## 5. R9: the clip detector (`make glue`, `make windup`)

Glue alone, run on 2026-12-23 with the squared flop clocks and the long equalising pulse. The
bench clips a pulse at 150 us, drops one at 225 us, and then gives the narrowest pulse (Q rises
10 ns before the CK fall, OUT 0.5 us) and the widest (Q falls 10 ns before the CK rise, OUT
24.985 us). EQ fires after the two faults only.

| figure | tt | slow | fast |
|---|---|---|---|
| truth-table errors | 0 | 0 | 0 |
| EQ at (us) | 150, 250 | 150, 250 | 150, 250 |
| EQ width (us) | 8.52 | 10.87 | 6.93 |
| EQ elsewhere (us of EQ high) | -0.015 | 0.004 | 0.022 |
| OUT glitch at a CK edge with Q low (mV) | 0.001 | 0.0002 | 0.075 |
| OUT at the narrowest / widest Q (us) | 0.500 / 24.985 | 0.4997 / 24.985 | 0.5001 / 24.985 |

Before the flop fix the same bench at slow showed a false EQ at the CK rise at 350 us.

Recovery of the whole loop (`make windup`, tt, dC = 0.145 pF; the pulses after the input
returns, in us). The first-cut rows were run on 2026-12-22 with the first-cut comparator and a
1.5 us EQ; the rows marked 8.5 us EQ were run on 2026-12-23 with the comparator and glue of that
date.

| disturbance | EQ | pulses after the return | error after 3 periods |
|---|---|---|---|
| below range as an open CX pin acts on the charge (dC = -0.19 pF), 50 to 150 us | 1.5 us | 20.04, 16.03, 14.58, 14.04, 13.86, 13.77 | about +0.8 us (4.7 % FS) |
| over-range, dC = 0.405 pF, 50 to 150 us (the pulse clips at 25 us) | 1.5 us | 19.91, 15.98, 14.57, 14.04, 13.85, 13.77 | about +0.8 us (4.7 % FS) |
| CK stopped low 50 to 250 us | 1.5 us | 25.0, 22.53, 18.56, 16.16 | +4.8 us after 3, +2.4 us after 4 |
| over-range, as above | 8.5 us | 14.47, 14.01, 13.83, 13.78, 13.74, 13.73 | +0.11 us (0.6 % FS) |
| below range, as above | 8.5 us | 14.51, 14.02, 13.84, 13.78, 13.74, 13.75 | +0.11 us (0.6 % FS) |
| CK stopped low 50 to 250 us | 8.5 us | 20.59, 19.19, 17.87, 15.92 | +4.1 us after 3, +2.2 us after 4 |
| below range, as above, sampled flags | 8.5 us | 12.21, 12.93, 13.19, 13.30, 13.34 | -0.16 us (0.9 % FS) |
| over-range, as above, sampled flags | 8.5 us | 12.10, 12.89, 13.18, 13.29, 13.33 | -0.17 us (1.0 % FS) |
| CK stopped low 50 to 250 us, sampled flags | 8.5 us | none, 14.11, 16.71, 15.35 | +2.0 us after 3 |

The settled width in these runs is about 13.73 us. With the long EQ, the vd that an equalised
phase A leaves at the CK fall is near what a mid-range width needs, so the first pulse after a
range fault is 0.75 us long instead of about 6 us, and the third is within 1 % FS. At the ends of
the range the first error is larger. A hand estimate from the first cut's phase slopes gives
about +3.9 us at dC = 0 and -1.8 us at full scale, which at a decay of 0.42 a period still leaves
about 0.3 us (1.7 % FS) after three periods at dC = 0. Those cases were not run.
A stopped CK set no flag with the flops, because neither was clocked while CK was low, so no EQ
followed the restart and vd climbed back from the rail at the loop's own pace. The rows marked
sampled flags were run on 2026-12-23 after the clip detector moved to sampled nodes, with the
current amplifier, drawn core and blocks of that date (settled width 13.35 us), with a version of
the self-test mux's flop on sampled nodes that was withdrawn afterwards (Design failures). After the CK stop
the first phase B has no pulse, EQ fires at the next CK rise, and the widths then overshoot while
the ramp's servo recovers, so the loop is still 2.0 us off after three periods.

## 6. Comparator (`make comp`)

The preamplifier-and-latch comparator, run on 2026-12-23. Trip points come from a
0.3 mV/us triangle, the delay from a 9 mV/us step (phase A's slope) to Q at mid-supply, and the
noise from .noise at the preamplifier's output (1 kHz to 1 GHz) divided by its gain, at vd = 0.
Ranges span input common modes of 0.6, 0.85 and 1.1 V.

| figure | tt | slow | fast | aim |
|---|---|---|---|---|
| hysteresis (mV) | 2.46 to 2.51 | 2.93 to 2.95 | 1.37 to 1.41 | about 2 |
| centre of the trip points (uV) | -2 to 0 | -3 to -2 | 1 to 2 | |
| delay, rising / falling (ns) | 121 to 123 / 120 to 123 | 106 to 107 / 107 to 116 | 142 to 144 / 132 to 134 | <= 150 |
| input noise (mV rms) | 0.166 | 0.151 | 0.182 | 0.15 to 0.2 |
| preamplifier gain | 9.7 | 9.0 | 9.5 | |
| supply current, Q high / low (uA) | 2.57 to 2.64 / 2.73 to 2.80 | 2.57 to 2.68 / 2.75 to 2.85 | 2.60 to 2.65 / 2.76 to 2.81 | <= 3 |

The latch's own noise, divided by the preamplifier's gain, is not in the noise figure. The first
cut gave 7.6 to 11.9 mV and 388 to 403 ns at 3 mV/us.

## 7. Width range (`make range`, `narrow`, `make vlag`)

Closed loop, whole circuit, with the first-cut current amplifier and the comparator and glue of
2026-12-23, run on 2026-12-23. Each case ran six periods from the start state of its codes; the
widths are every whole pulse in us, and "clean" asks for one pulse in each of the last four
periods with EQ low. Results at tt:

| OT | GT | dC (pF) | widths (us) | result |
|---|---|---|---|---|
| 0 | 0 | 0 | 1.76, 13.80, 7.22, 4.14, none, 13.80 | limit cycle of period 4, not clean |
| 0 | 0 | 0.29 | 16.50, 19.10, 19.96, 20.25, 20.35, 20.39 | not settled (262 ns over two periods) |
| 0 | 15 | 0 | none, 11.62, 5.34, 1.94, 11.62, 5.29 | limit cycle of period 3, not clean |
| 0 | 15 | 0.29 | 12.27, 15.42, 16.18, 16.36, 16.40, 16.42 | not settled (about 35 ns) |
| 31 | 0 | 0 | 10.72, 9.89, 9.46, 9.27, 9.16, 9.08 | not settled (about 95 ns) |
| 31 | 0 | 0.29 | 23.72, then 25.00 every period | clipped at T/2 (over-range), EQ fires |
| 31 | 15 | 0 | 9.80, 9.34, 9.11, 9.02, 9.00, 8.98 | not settled (about 25 ns) |
| 31 | 15 | 0.29 | 21.40, 23.92, 24.51, 24.66, 24.72, 24.71 | not settled (about 25 ns), 0.29 us from the clip |

The range was not run at slow and fast. The narrowest case alone (`narrow`: OT = 0, GT = 8,
dC = 0, eight periods) gives narrow.clean = 0 at every corner. At tt it cycles through 12.73,
6.25 and 3.26 us and a missing pulse, at slow through 8.88, 4.69 and 1.75 us, and at fast through
10.53, 5.23 and 2.40 us.

The lag at the CK fall (`make vlag`, OT = 31, GT = 8, dC = 0, tt, ten periods, settled width
8.996 us moving 1.6 ns over two periods) is read at the last CK fall. vd rises for about 1.5 us
into phase B, and the phase-B line lies v_lag = 34.7 mV above vd at the CK fall (8.7 mV of
excess 0.5 us after it). The slopes are sA = 6.3 mV/us and sB = 11.1 mV/us. With
tau_min = 0.5 us, td = 0.15 us and h = 2.5 mV, the clean-pulse inequality asks
sB (tau_min - 2 td) = 2.2 mV to cover h + sA td + v_lag = 38 mV, so no clean narrow pulse can be
expected until v_lag is near 1 mV. It was not run at slow and fast.

## 8. Settled figures (nl bench, ten periods)

The nl bench with the start state of benches/start.inc and settle_periods = 10, on the
first-cut current amplifier with the comparator and glue of 2026-12-23, run on 2026-12-23. The
table gives every whole pulse in us at each dC point, and the period from which the 10 ns rule
holds to the end of the run.

| corner | dC | widths (us) | steady from |
|---|---|---|---|
| tt | 0 | 5.020, 5.011, 5.011, 5.011, 4.981, 4.992, 4.961, 4.952, 4.951, 4.951 | 10 |
| tt | FS/4 | 9.100, 9.261, 9.332, 9.311, 9.331, 9.341, 9.352, 9.332, 9.331, 9.341 | 10 |
| tt | FS/2 | 13.407, 13.636, 13.707, 13.701, 13.717, 13.728, 13.731, 13.727, 13.731, 13.739 | 8 |
| tt | 3FS/4 | 17.816, 18.027, 18.076, 18.118, 18.106, 18.116, 18.122, 18.131, 18.130, 18.120 | 10 |
| tt | FS | 18.665, 21.416, 22.189, 22.431, 22.486, 22.500, 22.519, 22.511, 22.515, 22.525 | 9 |
| slow | 0 | 5.078, 4.957, 4.938, 4.898, 4.894, 4.858, 4.858, 4.858, 4.858, 4.858 | 9 |
| slow | FS/4 | 9.478, 9.058, 11.198, 9.839, 9.258, 8.978, 8.859, 8.815, 11.219, 10.337 | never |
| slow | FS/2 | 14.456, 13.338, 12.958, 12.798, 12.738, 12.718, 12.698, 12.700, 12.697, 12.691 | 9 |
| slow | 3FS/4 | 20.370, 13.338, 15.458, 16.237, 16.517, 16.596, 16.634, 16.635, 16.658, 16.637 | never |
| slow | FS | 22.038, 21.016, 14.737, 18.805, 20.076, 20.475, 20.596, 20.618, 20.638, 20.650 | never |
| fast | 0 | 5.029, 5.148, 5.088, 5.109, 5.088, 5.069, 5.109, 5.128, 5.069, 5.088 | never |
| fast | FS/4 | 9.149, 9.728, 9.868, 9.988, 9.989, 9.989, 9.989, 9.989, 10.008, 10.029 | never |
| fast | FS/2 | 13.563, 14.488, 14.767, 14.868, 14.903, 14.922, 14.928, 14.949, 14.928, 14.922 | never |
| fast | 3FS/4 | 18.043, 19.303, 19.687, 19.783, 19.824, 19.849, 19.844, 19.843, 19.863, 19.863 | never |
| fast | FS | 19.943, 23.527, 24.482, 24.723, 24.802, 24.822, 24.823, 24.823, 24.822, 24.842 | 9 |

At tt every point is steady, and the rows print pedestal 4.951 us, span 17.569 us and
nonlinearity 0.042 % FS (schematic). The first-cut run of the same bench had the pedestal still
falling 60 ns a period. At slow three points never
settle, because the width jumps by 2 to 7 us within one period after it had settled (FS/4 from
8.81 to 11.22 us at the ninth period). At fast the widths move in steps of about 20 ns, the
largest time step of the run (tran 20n), on top of the servo's dither, so the pair means of
three points differ by 20 to 40 ns and the rule fails there. Neither corner gives row figures.

## 9. Self-test mux and sequencer (`make stmux`, `make seqcosim`)

stmux at tt: the drive changes at the CK rise after TEST rises (120 us for TEST at 110 us); lag of
the follower switch 1.5 ns (VS) and 0.45 ns (VT); held nodes within 13 uV. The sequencer through
d_cosim with an ideal 11.034 us PWM: count 352, TEST high for 800 us, DONE at 854 us.

## 10. Current amplifier slopes (`make slopes`)

ca_core with bench sinks (25/10/4 nA) and a 0.6 V triangle on the sensor, tt: vd's slope in phases
A, B, C is 7.75, -8.21 and -2.34 mV/us against 7.45, -8.05 and -2.31 expected (+4.0, +2.0,
+1.4 %); the whole period's charge is within -0.9 %. Effective CI 1.74 pF.

## 11. Demo (`make demo`)

The whole circuit at tt over the sensor's pressure range (clamped-plate model, CR = 0.19 pF):

| pressure (atm) | CX (pF) | pulse width (us) |
|---|---|---|
| 0 | 0.190 | 5.04 |
| 0.4 | 0.208 | 6.12 |
| 0.8 | 0.235 | 7.71 |
| 1.2 | 0.283 | 10.59 |
| 1.6 | 0.480 | 22.51 |

## 12. Corners closed: crossings (`make crossings`)

Each block's shortest bench at the crossing corners of benches/crossings.toml: slow at 1.98 V
(slow_hv), fast at 1.62 V (fast_lv), and the passives against the transistors (tt_rc_high,
tt_rc_low, slow_rc_low, fast_rc_high). Run on 2026-12-23 with `signoff sim benches/crossings.toml`,
schematic except the offset bench, which simulates the extracted ca_core. bias, rbuf, ramp, stmux,
mdac and pdac were run before the glue keepers and the Gear option changed; comp, input, cmfb and
offset after ca revision 2 landed.

| bench (figure) | slow_hv | fast_lv | tt_rc_high | tt_rc_low | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|
| startup (settle us / Iref nA) | 10.73 / 76.5 | 10.17 / 130.0 | 10.41 / 87.6 | 10.23 / 118.3 | 10.27 / 98.4 | 10.45 / 100.6 |
| buffer (PM deg) | 88.8 | 88.9 | 89.0 | 88.5 | 88.6 | 88.9 |
| servo (swing V / periods to settle / dither %) | 0.638 / 9 / 0.65 | 0.576 / 9 / 0.09 | 0.599 / 7 / 0.05 | 0.620 / 5 / 0.03 | 0.617 / 6 / 0.09 | 0.571 / 6 / 0.06 |
| servo (IRM / discharge) | 0.997 | 0.999 | 0.998 | 0.999 | 0.998 | 1.031 |
| trim (span at GT 0 / 15, %) | +11.9 / -10.4 | +11.9 / -10.4 | +11.9 / -10.4 | +11.9 / -10.4 | +11.9 / -10.4 | +11.9 / -10.4 |
| trim (pedestal step, % FS) | 1.48 to 1.56 | 1.48 to 1.56 | 1.50 to 1.54 | 1.50 to 1.54 | 1.48 to 1.52 | 1.55 to 1.56 |
| stmux (drive lag ns, VS / VT) | 1.24 / 0.43 | 1.70 / 0.46 | 1.49 / 0.51 | 1.49 / 0.40 | 2.75 / 0.74 | 1.12 / 0.39 |
| comp (hysteresis mV / noise mV rms) | 1.44 / 0.151 | 0.70 / 0.182 | 1.24 / 0.166 | 1.24 / 0.166 | 1.47 / 0.151 | 0.70 / 0.182 |
| input (PM deg) | 80.9 | 77.7 | 80.6 | 78.1 | 78.4 | 80.2 |
| cmfb (PM deg, lowest of vd = 0 and the ends) | 57.2 | 49.9 | 56.3 | 50.9 | 51.9 | 55.4 |
| offset (% FS, nominal sample) | 7.9 | 125.6 | -2.5 | 0.1 | -0.1 | -2.7 |
| glue (EQ at us / extra EQ ns / truth errors) | 150, 250 / 0 / 0 | 150, 250 / 14 / 0 | 150, 250 / 0.1 / 0 | 150, 250 / 0 / 0 | 150, 250 / 0.1 / 0 | 150, 250 / 20 / 0 |

The reference current drops to 76.5 nA at slow_hv and 72 nA at the slow corner itself, below the
plan's 100 to 200 nA; it cancels in the width, and every block that uses it worked there. The
servo's swing moves from 0.571 to 0.638 V over the crossings; the swing also cancels. The CMFB
misses 60 deg at every crossing, as at the three corners (signoff/pending). The offset bench at
slow_hv and fast_lv starts its ramp from the state of the corner that its supply names (ramp_ic.inc
picks the corner by VDD), so those two figures are not valid yet, and the core at fast with 1.62 V
is listed as open. The glue bench (sampled flags, the design of 71f0c40) was run at the six
crossings on 2026-12-24 with `signoff sim benches/crossings.toml glue`: EQ rises at 150 and 250 us
only, as planted, with at most 20 ns of extra EQ, and the narrowest and widest pulses pass. The
whole circuit was not run at the crossings.

## 13. Supply: the ramp's and DACs' share (`supply_parts`)

The own bench benches/own/supply_parts.sp holds the summing nodes at 0.5 V with bench sources and
reads, from the charges of the last of 16 periods, the parts of the pedestal and span that ramp,
stmux, mdac and pdac set. Run on 2026-12-23 at each corner with `--at vdd=1.62,1.98` (schematic),
after the hold switch's dummy (Design failures, "Integration of revision 2"):

| corner | dI asymmetry, 1.62 / 1.98 V (ns) | Iped part (ns) | span part (us) |
|---|---|---|---|
| slow | 178.8 / 202.0 | 4507.7 / 4478.0 | 15.488 / 15.506 |
| tt | 216.8 / 222.4 | 4555.5 / 4555.6 | 17.372 / 17.388 |
| fast | 269.4 / 286.0 | 4662.9 / 4660.6 | 19.692 / 19.684 |

At slow these blocks move the pedestal by -7 ns and the span by +18 ns between the supplies
(0.04 and 0.1 % FS), so the rest of the supply row's figure comes from the current amplifier,
the comparator and the glue. Before the dummy, the asymmetry moved by 43 ns at slow.

## 14. Revision 2: pins and range, partial (`make pins`, `make range`)

Run on 2026-12-23 at tt only, on ca revision 2 with the extracted core and Gear integration, at
the lowest priority beside CI's run; each was cut off by its 60-minute limit, so only the cases
below were written. Widths are every whole pulse of the ten-period run, in us.

| run | case | widths (us) | result |
|---|---|---|---|
| pins | dC = 0, INX 1 pF, INR 1 pF | 6.760, 5.668, 5.197, 4.956, 9.644, 6.948, 5.721, 5.197, 4.961, 4.875 | a false equalising pulse in period 5, not settled |
| pins | dC = 0, both 0 pF | 6.757, 5.673, 5.195, 4.956, 4.859, 4.833, 4.797, 4.793, 4.788, 4.778 | not settled (12 ns) |
| pins | dC = 0, both 5 pF | 6.778, 9.650, 6.901, 5.716, 5.217, 4.981, 4.855, 4.812, 4.795, 4.784 | false equalising pulse, not settled |
| pins | dC = 0, INX 0, INR 5 pF | 6.746, 5.605, 5.087, 4.861, 4.766, 4.761, 4.720, 4.697, 4.682, 9.557 | false equalising pulse in period 10 |
| pins | dC = 0, INX 5, INR 0 pF | 6.794, 5.740, 5.275, 5.057, 4.968, 4.920, 4.908, 4.907, 4.899, 4.897 | settled at 4.898 us |
| range | OT 0, GT 0, dC 0 | 2.445, 1.552, 1.033, 0.761, 0.632, 8.746, 4.480, 2.436, 1.439, 0.959 | not clean |
| range | OT 0, GT 0, dC 0.29 pF | 16.019 ... 19.856, 19.858 | clean, 19.857 us |
| range | OT 0, GT 15, dC 0 | 1.376, 0.852, 0.658, 0.525, 7.328, 7.322, 3.136, 1.499, 0.857, 0.600 | not clean |
| range | OT 0, GT 15, dC 0.29 pF | 12.246 ... 15.937, 12.645 | EQ rose twice, not clean |
| range | OT 31, GT 0, dC 0 | 11.574 ... 8.820, 8.819, 8.813 | not settled (16.5 ns) |

The pin cases that settle agree within 0.12 us, but most runs are spoilt by false equalising
pulses (Design failures, "Integration of revision 2", and signoff/pending, glue-flop), so neither
run gives the pin or range figures yet. The OT = 31 cases with GT 0 and 15 at full scale and the
OT = 31, GT = 15 case at dC = 0 were not reached.

## 15. Pressure step (`make step`)

The whole circuit at tt (extracted ca_core, other blocks schematic, Gear integration), 100 periods
through the clamped-plate sensor model: 0.4 atm, a step to 1.2 atm at period 30 and back at period
65, each edge 20 us long. Run on 2026-12-23. Every whole pulse, in us, by period:

| periods | widths (us) |
|---|---|
| 1 to 13 (0.4 atm, from the start state) | 7.637, 6.725, 6.237, 6.021, 5.937, 5.900, 5.934, 5.888, 5.875, 5.894, 5.869, 5.868, 5.860 |
| 14 to 30 | 9.961, 7.616, 6.607, 6.179, 6.000, 5.921, 5.886, 5.873, 5.859, 5.858, 9.961, 7.604, 6.599, 6.238, 9.961, 7.608, 6.603 |
| 31 to 44 (1.2 atm from period 31) | 7.796, 9.314, 9.897, 10.134, 10.222, 10.258, 10.274, 11.326, 10.698, 10.448, 10.355, 10.646, 10.427, 10.338 |
| 45 to 65 | 11.323, 10.708, 10.457, 10.356, 10.307, 10.296, 10.293, 10.279, 11.324, 10.749, 10.477, 10.357, 10.314, 10.297, 11.332, 10.705, 10.494, 10.361, 10.318, 10.296, 10.333 |
| 66 to 100 (0.4 atm from period 66) | 8.548, 6.998, 6.353, 6.074, 5.945, 5.901, 5.880, 5.862, 5.862, 5.868, then 5.856 to 5.918 |

The loop tracks the step both ways: the width comes within 1 % FS (0.175 us) of its new level in
four to five periods, and settles at 5.86 us at 0.4 atm and about 10.29 us at 1.2 atm, against
5.89 and 10.4 us from the pedestal measured at tt (4.80 us) and the nominal span. Seven times in
the run a width jumps by 1 to 4 us in one period (9.961 us at 0.4 atm, 11.32 us at 1.2 atm) and
decays back over about five periods: the false equalising pulses of the clip detector
(signoff/pending, glue-flop). No jump occurred in periods 66 to 100.

## 16. Offset bench at the supply crossings

The offset bench with ten periods and the start state read from the kit's process shift
(Design failures, "Offset bench, one seed"), nominal sample, run on 2026-12-23. It replaces the
offset row of the crossings table above for slow_hv and fast_lv. The other four crossings there
were run with the three-period bench and were not repeated. The figures are given in the table
below.

| corner | offset (% FS) | drift, periods 8 to 10 (% FS) | swing (V) | run |
|---|---|---|---|---|
| slow, 1.62 V | -2.19 | 0.08 | 0.594 | `signoff sim signoff/capwidth.toml offset --samples 0 --corner slow` |
| slow_hv, 1.98 V | -2.02 | 0.11 | 0.631 | `signoff sim benches/crossings.toml offset --samples 0 --corner slow_hv` |
| fast_lv, 1.62 V | +1.00 | 0.25 | 0.572 | `signoff sim benches/crossings.toml offset --samples 0 --corner fast_lv` |
| fast, 1.98 V | +1.05 | 0.23 | 0.606 | the fast_lv deck with VDD at 1.98 V, run by ngspice alone |

The core works at fast with 1.62 V in this open-loop bench. Over the last period the summing
nodes stay within 0.467 to 0.469 V, the common-gate drains sit 0.57 to 0.61 V below VDD as at
1.98 V, the outputs' common mode is 0.63 to 0.66 V, VS follows rbuf within 0.03 mV and rbuf
follows VR within 3 mV, and the hold node VH is steady within 0.1 mV from period 2 on. At fast the
ramp's rise does not reach the clamp before the CK fall at either supply (top 1.075 V at 1.62 V
and 1.131 V at 1.98 V, against VTOP 1.17 and 1.20 V). The comparator, glue and the closed loop
were not run at the crossings.

## 17. Pins and range at tt after the glue rebuild (`make pins`, `make range`)

Both benches now run one case a run, side by side (`--at pcase=0..9`, `--at rcase=0..7`). Run
on 2026-12-23 at tt, on commits abc1d1b (glue with held latch nodes) to 69ee774, extracted
ca_core, other blocks schematic. No equalising pulse rose in any pin case. The settled widths
and their change against the bench's own 1 pF pins are given in the table below.

| dC | INX, INR (pF) | width (us) | change (% FS) |
|---|---|---|---|
| 0 | 1, 1 | 4.7816 | reference |
| 0 | 0, 0 | 4.7853 | +0.02 |
| 0 | 5, 5 | 4.7716 | -0.06 |
| 0 | 0, 5 | 4.6671 | -0.65 |
| 0 | 5, 0 | 4.8930 | +0.64 |
| 0.29 pF | 1, 1 | 22.1120 | reference |
| 0.29 pF | 0, 0 | 22.0925 | -0.11 |
| 0.29 pF | 5, 5 | 22.2258 | +0.65 |
| 0.29 pF | 0, 5 | 21.9450 | -0.95 |
| 0.29 pF | 5, 0 | 22.3766 | +1.51 |

Equal pins move the widths by 0.65 % FS at most, but a package that loads one pin with 5 pF and
the other not at all moves the pedestal by 0.65 % FS and the full-scale width by 1.5 % FS,
against the goal of 0.5 % FS (signoff/pending, pins-capacitance). The pins case 0 to 9 runs'
clean check did not run in this pass (the deck did not yet write CK); EQ was read from each
run's own trace. The range cases at tt are given in the table below (rcase 0, 2, 5 and 7 from the
second run, after the held latch nodes; 1, 3, 4 and 6 from the first, whose EQ trace was clean).

| OT | GT | dC (pF) | settled width (us) | result |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.495 | one pulse a period, no EQ, still falling 13 ns over the last periods |
| 0 | 0 | 0.29 | 19.852 | clean |
| 0 | 15 | 0 | 0.445 | clean |
| 0 | 15 | 0.29 | 15.906 | clean |
| 31 | 0 | 0 | 8.797 | clean |
| 31 | 0 | 0.29 | 24.63, 25.00, 18.09 in turn | over range: clipped at T/2, EQ fires, as it must |
| 31 | 15 | 0 | 8.750 | clean |
| 31 | 15 | 0.29 | 24.492 | clean (the first run had a false EQ, Design failures) |

The range was not run at slow and fast after the glue rebuild, and `make step` was not run again
after it (the run above still shows the old flops' false pulses), for lack of time in this pass.

## 18. Drawn core with short commutated drains (nl at fast and tt)

The layout of ca_core was redrawn so that every drain that a CK switch commutates stays short
(Design failures, "Commutated drains in the drawn core"). Attempt 1 (commit 9429cd8) moved MODn
beside the common-gate devices, and attempt 2 (commit 3b0cb0c) moved the mirror and sink swap
switches beside their units. The wiring capacitance of the commutated nets and of the nets that
took over the long wires is given in the table below, from `signoff extract
signoff/ca_core.toml ca_core` (Magic, capacitance only, every coupling summed). The first column
is the layout of dfe3370.

| net | before (fF) | attempt 1 (fF) | attempt 2 (fF) |
|---|---|---|---|
| dx, dr (MODn) | 80.0, 84.6 | 12.9, 11.9 | 12.9, 11.9 |
| mp1, mp2, mp3, mp4 (XWP) | 90.6, 90.9, 93.1, 94.6 | 91.1, 91.3, 93.5, 95.0 | 7.0, 10.4, 13.8, 17.2 |
| ms1, ms2 (XWS) | 77.2, 80.4 | 77.4, 79.3 | 7.2, 10.9 |
| DP, DN | 219.4, 224.2 | 238.2, 244.6 | 235.4, 241.5 |
| dsp, dsn | 13.4, 12.3 | 13.4, 12.3 | 90.0, 90.9 |
| osp, osn | 27.3, 26.4 | 27.3, 26.4 | 95.8, 95.8 |
| yp, yn | 38.2, 39.7 | 16.3, 16.3 | 69.3, 69.0 |
| OUTP, OUTN | 276.4, 279.0 | 291.4, 291.9 | 268.7, 270.0 |
| whole core (ca_core.wiring_fF) | 5641 | 5703 | 5562 |

`signoff run signoff/ca_core.toml -j 1` passes on both attempts (DRC, LVS, pex, the fault
spine_via_missing and core_offset). On attempt 2 the area is 3.971e5 um2 (4.062e5 before), and
core_offset at slow over 40 seeds reads -1.23 to +1.01 % FS, mean -0.21, sigma 0.54 (attempt 1:
-3.28 to +1.41, mean -0.80, sigma 0.91).

The nl bench was run with `signoff sim signoff/capwidth.toml nl --corner CORNER` on 2026-12-23,
ca_core extracted and every other block schematic, ten periods from the start state. Every point
gives one pulse a period, each starting 25.003 us into its period, and passes the post's 10 ns
rule. No equalising pulse rose in any run. The settled widths (mean of the last two pulses) are
given in the table below.

| run | 0 | FS/4 | FS/2 | 3FS/4 | FS | pedestal (us) | span (us) | nl (% FS) |
|---|---|---|---|---|---|---|---|---|
| fast, before (Design failures, "Fast corner") | - | - | - | - | - | 4.943 | 19.756 | 1.48 |
| fast, attempt 1 | 4.936 | 9.795 | 14.657 | 19.550 | 24.591 | 4.936 | 19.656 | 0.73 |
| fast, attempt 2 | 4.883 | 9.764 | 14.638 | 19.529 | 24.525 | 4.883 | 19.642 | 0.49 |
| fast, schematic (`--schematic`) | 4.874 | 9.767 | 14.659 | 19.549 | 24.508 | 4.874 | 19.633 | 0.29 |
| tt, attempt 2 | 4.626 | 8.965 | 13.303 | 17.651 | 22.022 | 4.626 | 17.396 | 0.12 |

The nonlinearity row (1.0 % FS) is met at fast and tt, and the 0.3 % FS goal at tt. At fast the
full-scale pulse now ends 0.47 us before the period's end. The pedestal fell with the mirror
drains' wiring, by 53 ns at fast from attempt 1 to attempt 2 and by 58 ns at tt against the
4.684 us recorded under "Fast corner", so the tt pedestal of 4.626 us is 24 ns under the 4.65 us
floor of pedestal_typical. slow was not run, and the other benches were not rerun on this layout.

## 19. Centred pedestal and two fixed pdac units (nl, narrow, temp, servo, trim)

Run on 2026-12-23 on branch fastm, after the ramp's steered currents and the three pdac attempts
of Design failures ("Fast corner"). The whole-circuit benches use the extracted ca_core and the
other blocks' schematics, ten periods unless a line says otherwise. Servo and trim are block
benches on schematics. The whole-circuit runs are listed in the table below.

| bench | corner | pdac | result | settled |
|---|---|---|---|---|
| nl | tt | attempt 1 | pedestal 4.778 us, span 17.366 us, 0.56 % FS | yes, 7.3 ns at most |
| nl | slow | attempt 1 | pedestal 4.903 us, span 15.391 us, 0.25 % FS | yes, 6.8 ns |
| narrow | slow | attempt 1 | lost pulse in period 4, EQ at 200 us, recovery from 6.81 us | no |
| narrow | slow | attempt 2 | one pulse a period, EQ low, 0.609 us | yes, 3.9 ns |
| nl | fast | attempt 2 | pedestal 5.040 us, span 19.764 us, 1.52 % FS | yes, 2.9 ns |
| temp | fast | attempt 2 | 1.24 % FS (85 C: +217 ns) | yes, every temperature |
| narrow | slow | attempt 3 | one pulse a period, EQ low, last pair means 15.3 ns apart | no |
| narrow, 16 periods | slow | attempt 3 | one pulse a period, EQ low, 0.603 us | yes, 0.2 ns |
| nl | slow | attempt 3 | pedestal 4.932 us, span 15.389 us, 0.27 % FS | yes, 6.5 ns |
| nl | fast | attempt 3 | pedestal 5.017 us, span 19.764 us, 1.51 % FS | yes, 2.5 ns |
| temp | fast | attempt 3 | 0.95 % FS | yes, every temperature |
| nl | tt | attempt 3 | pedestal 4.775 us, span 17.372 us, 0.55 % FS | yes, 5.6 ns |
| narrow, 16 periods | tt | attempt 3 | one pulse a period, EQ low, 0.576 us | yes, 7.4 ns |
| narrow, 16 periods | fast | attempt 3 | one pulse a period, EQ low, 0.753 us | yes, 3.3 ns |

The settled widths of the attempt 3 runs are given in the table below, in us.

| run | 0 | FS/4 | FS/2 | 3FS/4 | FS |
|---|---|---|---|---|---|
| nl, tt | 4.775 | 9.071 | 13.372 | 17.707 | 22.147 |
| nl, slow | 4.932 | 8.758 | 12.583 | 16.427 | 20.321 |
| nl, fast | 5.017 | 9.834 | 14.668 | 19.575 | 24.781 |

The temp run at fast gives 14.837 us at 27 C and 14.903, 14.867, 14.844 and 15.003 us at -40,
-10, 55 and 85 C. No false equalising pulse rose in any of these runs. The nl runs' first pulses
at dC = 0 lie 0.04, 0.5 and 0.1 us from the settled pedestal at tt, slow and fast, since the start
state is fitted to tt. At tt and fast the narrow runs would also have passed the 10 ns rule after
ten periods (4.6 and 2.0 ns), at slow they would not (15.3 ns).

The servo bench with the steered ramp gives the figures below (15 periods from power-up, each at
the corner's own temperature).

| figure | tt | slow | fast |
|---|---|---|---|
| swing in the last period (V) | 0.608 | 0.598 | 0.611 |
| periods to settle within 1 % | 6 | 11 | 7 |
| dither over the last five periods (%) | 0.12 | 0.49 | 0.04 |
| IRM / I(discharge) | 0.998 | 0.997 | 1.012 |
| 4 IDI / I(discharge) | 1.010 | 1.011 | 1.065 |
| ramp and buffer current (uA) | 4.29 | 3.63 | 5.19 |

The dither at fast fell from 3.8 % (section R5) to 0.04 %, since the charge source no longer
drops into triode at each CK fall. Slow still takes 11 periods (aim 10). The trim bench with the
attempt 3 pdac gives the figures below.

| figure | tt | slow | fast |
|---|---|---|---|
| Iped/IM at OT = 16 | 0.3783 | 0.3925 | 0.3737 |
| Iped at OT = 0 (nA) | 0.420 | 0.434 | 0.423 |
| pedestal step 0->1 and 16->17 (% FS) | 1.51 | 1.57 | 1.48 |
| pedestal step 15->16 (% FS) | 1.47 | 1.52 | 1.47 |
| pdac LSB / leakage of the off sets at OT = 0 (pA) | 209 / 1.9 | 216 / 1.9 | 206 / 10.5 |
| Iped change over 0.35 to 0.7 V at the port (%) | 0.13 | 0.11 | 0.18 |

## 20. Range, pins and step on 71f0c40 (`make range`, `make pins`, `make step`)

Run on 2026-12-23 and 24 on the circuit of 71f0c40 (clip detector on sampled flags, pdac with
two fixed units, core with short commutated drains), extracted ca_core, other blocks schematic,
with `signoff sim signoff/capwidth.toml BENCH --corner tt,slow,fast`. The range cases ran 16
periods each and the pin cases 10. EQ was read from each run's own trace.

The range cases are given in the table below. Each settled width is the mean of the last two
pulses, and "clean" means one whole pulse in each of the last four periods, EQ low and the
10 ns rule met.

| OT | GT | dC (pF) | tt (us) | slow (us) | fast (us) |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0.536, clean | 0.494 and 0.616 in turn, not settled | 0.728, clean |
| 0 | 0 | 0.29 | 19.986, clean | 17.826, clean | 22.611, clean |
| 0 | 15 | 0 | 0.532, clean | 0.548 and 0.562 in turn, 10.3 ns over two periods | 0.709, clean |
| 0 | 15 | 0.29 | 16.104, clean | 14.398, clean | 18.200, clean |
| 31 | 0 | 0 | 8.639, clean | 8.902, clean | 8.952, clean |
| 31 | 0 | 0.29 | over range | over range | over range |
| 31 | 15 | 0 | 8.640, clean | 8.909, clean | 8.911, clean |
| 31 | 15 | 0.29 | 24.292, clean | 22.782, clean | over range |

The clip detector stays silent in every case inside the range. Over range the pulse is clipped at
T/2 and EQ fires the period after, so the widths repeat a short cycle: 24.69, 25.00 and 18.19 us
at tt, 24.18, 25.00, 14.66 and 21.99 us at slow, and 25.00 and 21.27 us at fast for OT = 31 and
GT = 0. OT = 31 with GT = 15 at fast asks for about 26.4 us and cycles through 24.72, 25.00 and
19.25 us. At slow the narrowest cases keep one pulse a period with EQ low but alternate with
period 2, and with GT = 0 the alternation grows (0.545, 0.607, 0.494, 0.616 us in periods 13 to
16). This is listed in signoff/pending (range-narrow-slow). With GT = 8 the narrow bench is clean
at every corner.

The pin cases are given in the table below, as the settled width and its change against the
bench's own 1 pF pins. Every case holds one clean pulse a period with EQ low. The slow case with
both pins at 0 pF moved 21.4 ns over the last two of ten periods and was run again for 16
periods, and that run is the one listed.

| dC | INX, INR (pF) | tt (us, % FS) | slow (us, % FS) | fast (us, % FS) |
|---|---|---|---|---|
| 0 | 1, 1 | 4.7112 | 4.8624 | 4.9604 |
| 0 | 0, 0 | 4.7107, -0.00 | 4.8668, +0.03 | 4.9596, -0.00 |
| 0 | 5, 5 | 4.7112, +0.00 | 4.8661, +0.02 | 4.9585, -0.01 |
| 0 | 0, 5 | 4.6155, -0.55 | 4.8200, -0.24 | 4.8723, -0.50 |
| 0 | 5, 0 | 4.8120, +0.58 | 4.9139, +0.29 | 5.0457, +0.49 |
| 0.29 pF | 1, 1 | 22.1157 | 20.3016 | 24.6014 |
| 0.29 pF | 0, 0 | 22.0979, -0.10 | 20.3094, +0.04 | 24.5737, -0.16 |
| 0.29 pF | 5, 5 | 22.2068, +0.52 | 20.2733, -0.16 | 24.7221, +0.69 |
| 0.29 pF | 0, 5 | 21.9727, -0.82 | 20.2151, -0.49 | 24.4855, -0.66 |
| 0.29 pF | 5, 0 | 22.3320, +1.24 | 20.3684, +0.38 | 24.8142, +1.22 |

A package that loads one pin with 5 pF and the other not at all still moves the full-scale width
by up to 1.24 % FS and the pedestal by up to 0.58 % FS, against the goal of 0.5 % FS
(signoff/pending, pins-capacitance). The full-scale pulse at fast ends 0.40 us before T/2 with the
1 pF pins.

The step bench (100 periods at tt through the clamped-plate sensor model, OUT, CK and EQ saved)
gives every whole pulse as listed in the table below, in us.

| periods | widths (us) |
|---|---|
| 1 to 30 (0.4 atm, from the start state) | 5.891, 5.858, 5.833, 5.816, 5.805, then 5.795 to 5.804 |
| 31 to 39 (1.2 atm from period 31) | 7.398, 9.159, 9.847, 10.120, 10.222, 10.289, 10.292, 10.295, 10.289 |
| 40 to 48 | 11.880, 10.930, 10.536, 10.387, 10.325, 10.304, 10.333, 10.305, 10.298 |
| 49 to 65 | 10.473, 10.366, 10.321, 10.312, 10.295, then 10.282 to 10.294 |
| 66 to 75 (0.4 atm from period 66) | 8.523, 6.963, 6.301, 6.009, 5.889, 5.837, 5.816, 5.807, 5.800, 5.796 |
| 76 to 100 | 5.795 to 5.801 |

The loop follows the step both ways and comes within 1 % FS (0.175 us) of its new level four
periods after the rise and five after the fall, settling at 5.798 us at 0.4 atm and about 10.29 us at 1.2 atm. No EQ
pulse rose in the run, but at constant pressure period 40 came out 1.59 us long and decayed over
five periods, and period 49 came out 0.18 us long (signoff/pending, step-event). Its cause was not
isolated in this run.

## 21. Simulation cost of the whole-circuit benches (2026-12-24)

The selftest bench set the end of CI, so its TCK source and the solver were compared on cuts of the
whole circuit at tt (each a run of ngspice on a deck written by `signoff sim`, extracted ca_core
and the other blocks schematic; the TCK cuts and the whole-circuit runs at 100 and 250 ns ran
without signoff's start-up file, the other comparisons with it). Three periods of the selftest
bench took the time points listed in the table below.

| TCK source | time points, 3 periods | CPU (s) |
|---|---|---|
| pulse source, 1 kOhm and 5 fF | 41,204 | 325 |
| pulse source, 1 kOhm, no capacitor | 24,290 | 201 |
| behavioural source (tanh of a sine), 1 kOhm | 14,034 | 145 |
| TCK held low | 13,783 | 141 |

The whole selftest bench with the behavioural TCK gave 344 ticks at tt, as the CI run of d5f7719
did with the pulse source, and 79,764 time points (build/own/selftest_b_tt, 19.7 CPU-minutes). With
KLU as well it gave 344 ticks again in 12.6 CPU-minutes (build/own/klu_selftest_tt), but KLU was
withdrawn after the CI run of 678fd9b (Design failures, "Logic bench and sequencer").

KLU against Sparse 1.3 was run side by side on the same decks, so that both saw the same load. The
results are given in the table below.

| deck | Sparse | KLU | figure, Sparse and KLU |
|---|---|---|---|
| offset bench, slow, seed 1 | 166 s | 142 s | offset -1.0808 and -1.0837 % FS |
| whole circuit, tt, OT = 16, dC = 0, ten periods | 332 s | 290 s | last-two-period widths 4.7145 and 4.7176 us |
| narrow bench, slow (CI run of d5f7719 and build/own/klu_narrow_slow) | | | every width the same to 0.1 ns, clean = 1 |

A larger maximum step was tried as well and was not taken. The table below gives the offset
bench's figure at slow with the step limited to each value (seed 1 at every step, seeds 2 and 19
at three).

| maximum step | 10 ns | 20 ns | 40 ns | 60 ns | 100 ns | 250 ns |
|---|---|---|---|---|---|---|
| seed 1, offset (% FS) | -1.0979 | -1.0808 | -1.0912 | -1.0961 | -1.1151 | -1.1454 |
| seed 1, CPU (s) | 398 | 178 | 155 | 116 | 59 | 56 |
| seed 2, offset (% FS) | | 0.1075 | | 0.0721 | 0.0673 | |
| seed 19, offset (% FS) | | -12.097 | | -11.818 | -11.594 | |

Seed 19, whose servo still drifts 6.5 % FS a period at the end, moves by 0.5 % FS at 100 ns, and
the whole circuit at 100 ns scattered by +-40 ns from period to period (ten periods at tt, dC = 0
and 0.29 pF) against +-3 ns at 20 ns. At 40 ns the whole circuit cost 20 % less and its settled
widths moved by 0.6 and 3.5 ns.

## 22. Model, logic bench, reset test and flow (2026-12-24)

The model bench (`make model`, one corner at a time, working tree of 678fd9b) gave the widths at
dC = 0.15 pF with typical codes listed in the table below. The transistor widths come from the
whole circuit with the extracted ca_core, ten periods, settled within 3.8 ns over the last two.

| corner | model (us) | transistors (us) | model.err_pct_fs | CPU (min) |
|---|---|---|---|---|
| tt | 13.659 | 13.695 | 0.207 | 6.9 |
| slow | 12.827 | 12.852 | 0.142 | 6.5 |
| fast | 15.016 | 15.050 | 0.196 | 7.0 |

The model is 25 to 36 ns short at every corner. The planted fault clip_sample_inverted (the clip
detector's sampling gate wired to Q instead of QH) left the block parameters as they were, and
the circuit then gave 12.538 us at tt with EQ in every period, so the error rose to 6.41 % FS
(run on a patched copy at tt only).

The logic bench (`make logic`) made 21 checks with no failure: 17 at typical, with every case of
the sequencer, and the 4 % window at the slow and fast parameter files. Its saturation case fails
with the planted fault count_saturation_lost (code 3904 against 8000). The reset test (`make
reset`) found no unknown output over 4000 TCK cycles from power-up. The stock OpenROAD flow (`make
flow`, with the reset synchroniser) routed the sequencer with no violation and no antenna net,
with setup slack of 59.35 ns (slow) and 60.83 ns (fast) and hold slack of 0.77 ns (slow) and
0.09 ns (fast).

## 23. Model sweep (`make sweep`, commit 678fd9b)

The real-number model with the committed parameter files of each corner gives the settled widths
listed in the table below at typical codes (every 0.2 atm shown; the full 0.05 atm grid is in
build/sweep/table.md of the run). The figures come from the model, not from transistors.

| pressure (atm) | CX (pF) | tt (us) | slow (us) | fast (us) |
|---|---|---|---|---|
| 0.00 | 0.1900 | 4.722 | 4.891 | 4.954 |
| 0.20 | 0.1983 | 5.220 | 5.334 | 5.511 |
| 0.40 | 0.2081 | 5.808 | 5.856 | 6.170 |
| 0.60 | 0.2200 | 6.519 | 6.488 | 6.966 |
| 0.80 | 0.2349 | 7.409 | 7.278 | 7.965 |
| 1.00 | 0.2546 | 8.583 | 8.321 | 9.284 |
| 1.20 | 0.2828 | 10.266 | 9.815 | 11.180 |
| 1.40 | 0.3309 | 13.119 | 12.347 | 14.404 |
| 1.60 | 0.4801 | 21.906 | 20.142 | 24.428 |

At the ends of each trim code the model gives the widths in the next table. An over-range point
clips at T/2 with EQ firing, as the transistors do at OT = 31 (Own runs, section 20). The model's
residue term is fitted at typical codes, so the trim ends carry an error that the model row does
not bound.

| OT | GT | corner | width at 0 atm (us) | width at 1.6 atm (us) |
|---|---|---|---|---|
| 16 | 8 | tt | 4.722 | 21.906 |
| 16 | 8 | slow | 4.891 | 20.142 |
| 16 | 8 | fast | 4.954 | 24.428 |
| 0 | 8 | tt | 0.520 | 17.705 |
| 0 | 8 | slow | 0.536 | 15.787 |
| 0 | 8 | fast | 0.807 | 20.281 |
| 31 | 8 | tt | 8.660 | over-range |
| 31 | 8 | slow | 8.974 | 24.225 |
| 31 | 8 | fast | 8.842 | over-range |
| 16 | 0 | tt | 4.721 | 23.954 |
| 16 | 0 | slow | 4.890 | 21.957 |
| 16 | 0 | fast | 4.987 | over-range |
| 16 | 15 | tt | 4.722 | 20.114 |
| 16 | 15 | slow | 4.892 | 18.554 |
| 16 | 15 | fast | 4.926 | 22.368 |

## 24. Cost of the CI run of d81b251

The `.ci/run` of d81b251 (clean clone, empty HOME, idle machine apart from it) took 58.6 minutes
on 8 cores and 354 CPU-minutes in all. The minutes of each bench's runs, one thread each and
measured from each run folder's first to last file, are listed in the table below against the
plan's budget a bench. Runs of under half a minute are left out, and eight workers share the
machine, so these minutes run somewhat above the CPU time.

| bench | runs | run minutes | budget (min) |
|---|---|---|---|
| offset | 40 | 102.0 | 40 |
| nl | 3 | 51.5 | 25 |
| selftest | 3 | 46.6 | 30 |
| supply | 3 | 43.4 | 20 |
| temp | 3 | 32.7 | 15 |
| model | 3 | 22.3 |  |
| drift | 40 | 21.7 | 10 |
| narrow | 3 | 18.1 | 8 |
| power | 1 | 4.5 |  |
| flow | 1 | 2.0 |  |
| noise | 3 | 1.0 |  |
| model fault (clip_sample_inverted), three corners | 3 | about 35 | |
| ca_core: core | 40 | 16.4 | 10 |

The offset bench alone is over twice its budget, and the whole-circuit benches together about
twice theirs, so the 150 CPU-minutes of the plan are not met (signoff/pending, ci-time).

## 25. Step event and fast pedestal (2026-12-24)

The step bench was rerun at tt with more nodes saved (schematic of the other blocks, extracted
ca_core, 100 periods, about 30 CPU-minutes). Its widths match the earlier run to the last digit,
listed below around the event.

| CK rise (us) | 1900 | 1950 | 2000 | 2050 | 2100 | 2150 | 2350 | 2400 | 4950 |
|---|---|---|---|---|---|---|---|---|---|
| width (us) | 10.289 | 11.880 | 10.930 | 10.536 | 10.387 | 10.325 | 10.298 | 10.473 | 5.800 |

EQ did not rise in the run. The nl bench at fast gave 4.9604 us of pedestal, 19.641 us of span,
0.492 % FS of nonlinearity and 2.9 ns over the last periods at dC = 0, as in the CI run of d81b251.
