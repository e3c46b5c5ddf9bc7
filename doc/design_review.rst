==========================================
capwidth design review: cases and coverage
==========================================

1. Scope
========

The plan was reviewed three times by readers given only the specification and the plan: the
first version (R1 to R11), a second reading of it (case C1), and revision 2 after the first
transistor cut (F1 to F5 from that cut's waveforms, R12 to R19 from the review of revision 2).
Each case below was worked by hand and held for the plan it was found in. The table gives its
severity, what the design does about it, and the row or own run that covers it. "Row" names a row
of ``signoff run signoff/capwidth.toml`` (schematic unless the row says extracted); "own run" names
a make target whose result is recorded in Own runs.

Severity is high where the case breaks a binding row, medium where it spends a budget's margin,
and low where it costs only test time or robustness.

2. First version of the plan
============================

The cases of the first reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - three sign flips in the signal path (ramp, MODn, MODp) give a span of zero
     - high
     - one commutator, MODn; dI, IM and Iped steered after it; no output commutator
     - rows span_typical, span, selftest
   * - R2
     - Rin of 200 kOhm and a 114 ns buffer lag cut the span by about 4 %
     - high
     - regulated common-gate inputs (Rin <= 50 kOhm), buffer lag <= 50 ns
     - rows span_typical, temperature; own runs ``make rin``, ``make buflag``
   * - R3
     - input resistance, noise and input bias contradict at 50 nA
     - high
     - regulated inputs; bias sinks in strong inversion
     - row jitter; own run ``make rin``
   * - R4
     - the leakage and switch-charge allowance was six times too loose
     - medium
     - 0.35 fC a period per term, matched junctions, a dummy steering switch
     - rows temperature, supply; own run ``make leak`` (fast)
   * - R5
     - the ramp swing follows Iref / Cramp and clips at the fast corner
     - high
     - once-a-period servo on Iramp holds the swing at 0.6 V
     - row supply; own run ``make servo``
   * - R6
     - the CMFB cannot follow the output swing
     - high
     - gate-sensing CMFB, linear range widened, phase margin at both ends of the swing
     - rows cmfb_stability, nonlinearity
   * - R7
     - the gain trim is linear in IM and the pedestal DAC is unfed
     - medium
     - mdac switches units on the diode side; pdac runs on mdac's unit gate line
     - row span; own run ``make trim``
   * - R8
     - the offset budget equals the limit
     - high
     - large mirror units, one instance each (see F1 for the revision)
     - row offset
   * - R9
     - integrator windup after an open pin, over-range or a stopped CK
     - medium
     - clip detector equalises CI at the next CK rise
     - own run ``make windup``
   * - R10
     - self-test entry mid-ramp and PWM sampled on the TCK edge that moves it
     - medium
     - TEST taken at a CK rise, 8 periods' wait, PWM sampled on TCK falling edges
     - row selftest; ``make seq``
   * - R11
     - the sequencer hangs without pulses
     - medium
     - 8-period window, saturating count, timeout with flag code 0xFFF
     - ``make seq``; rows logic_bench, logic_checks (pending until the logic bench lands)
   * - C1
     - a static offset bench misses the charge that MODn moves when the summing nodes sit
       Vos apart (2 C Vos / T on each input)
     - high
     - MODn moved to the common-gate drains (F1), so the pins no longer switch
     - row offset, with 5 pF on each pin in the offset bench

3. First transistor cut
=======================

The first cut was run on the three corners and beyond them, and its waveforms were read. The
following table lists what it showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - offset 46 % FS worst of 40 seeds at slow, sigma about 17 % FS
     - high
     - MODn at the common-gate drains, the inputs' bias commutated before it, mirror and sink
       units swapped at CK
     - rows offset and core_offset (ca_core configuration); own row offset_drift
   * - F2
     - below about 3.5 us the loop cycles with period 4
     - high
     - clean-pulse budget: small hysteresis, faster phase-B slope, dI and Iped past the mirrors
     - own row narrow_clean (OT = 0, every corner); own run ``make range``
   * - F3
     - the inputs settle in about 10 us with 1 pF pins and misfire with a few pF more
     - high
     - bias commutated before MODn so that it can grow for speed; pins never switch
     - row input_stability; own runs ``make pins``, ``benches/own/pins_in.sp``
   * - F4
     - figures taken before the loop settled (60 ns a period still moving)
     - high
     - the measurement fails a run whose last two-period mean moved by more than 10 ns
     - the measurement's own tests; every whole-circuit row
   * - F5
     - the 100-period transient that tracks a pressure step was missing
     - low
     - built
     - own run ``make step``

4. Revision 2 of the plan
=========================

The review of revision 2 found the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - dI and Iped reach vd through the mirrors' microsecond poles, so v_lag is 40 to 180 mV
     - high
     - dI and Iped steered on the output side, past the mirrors
     - own row narrow_clean; own run ``benches/own/vlag.sp``
   * - R13
     - a trimmed offset drifts with gm/I over temperature by 4 to 6 % FS
     - high
     - mirror and sink units swapped at CK
     - own row offset_drift (40 seeds, -40 and 85 C against 27 C)
   * - R14
     - IM entering before MODn is carried to the wrong side at full scale
     - high
     - IM enters at the mirror diodes through a cascode
     - row nonlinearity
   * - R15
     - the jitter budget omits the comparator and is spent by the input bias
     - high
     - comparator at 0.15 to 0.2 mV rms, every term in the noise bench
     - row jitter
   * - R16
     - the fast corner's full-scale pulse sits at the clip
     - medium
     - fast pedestal below 5.1 us; over-range threshold per corner
     - row nonlinearity at fast; own run ``make range``
   * - R17
     - the offset aim of 3 % FS fails its own drift row
     - high
     - sigma aim 1.5 % FS, about 0.7 % unit matching
     - own row offset_drift; row offset
   * - R18
     - the CMFB is budgeted on vd alone, without the sinks' common-mode step
     - medium
     - CMFB linear over +-250 mV a side, common-mode transconductance >= 1 uS
     - row cmfb_stability; own run ``make range``
   * - R19
     - the commutated bias mismatch and the A-slope delay are missing from the clean-pulse budget
     - medium
     - h about 2 mV or return sources matched within 0.2 %; td taken at the A slope
     - own row narrow_clean; ``benches/own/vlag.sp``

5. State after the first run of revision 2
==========================================

The run of ``make test`` on 2026-12-23 (the README's results table; extracted ca_core, other
blocks schematic) shows the following. F1, R13 and R17 hold: the core's offset spans -1.9 to
+1.8 % FS over 40 seeds at slow, and the drift after a trim at 27 C stays within 0.87 % FS. In the
whole-circuit offset bench one seed of 40 gives 30.1 % FS, not yet explained. R12 holds at tt and
fast, where the narrowest width (0.48 and 0.69 us) is one clean pulse a period, but not at slow.
F3 holds for stability (input loop 77.6 to 80.8 deg) but not for settling at fast (11.7 us against
10). R6 and R18 remain open: the common-mode loop has 49.9 to 57.3 deg at vd = 0. R15 remains open:
jitter is 0.515 % FS at fast. F4 is enforced by the measurement, and it voids the nl, temperature,
supply and power runs at tt and slow, because the clip detector's flops fire false equalising
pulses there. Each open case is a row of signoff/pending.

6. State after the glue rebuild
===============================

The clip detector's false pulses came from the simulator, not the circuit: ngspice accepted steps
in which a latch landed in its other stable state, because its keeper could turn the node over
within one 20 ns step. Every simulation now runs with chgtol = 1e-17, and the clip detector holds
its two flags on 50 fF sampled nodes with no keeper, read only while the one-shot P is high
(Design failures, "Integration of revision 2" and "After the glue rebuild"). The flag for a
missing pulse looks back over the whole phase B. The same simulator effect in the self-test mux's flop explained the offset
bench's one bad seed, and the offset bench now settles over ten periods. With these, the nl run at
tt gives a pedestal of 4.78 us, a span of 17.33 us and -0.53 % FS of nonlinearity, and the
temperature run at tt 1.02 % FS (single-bench runs of 2026-12-23, extracted ca_core). R15 now
holds against the row's 0.5 % FS (0.398 to 0.481 % FS) after the inputs' booster was made stronger,
though not against the plan's 0.4 % FS at tt and fast. F3's settling figure was mostly its bench's:
biased as the IP biases the inputs, the 5 pF pin settles in 8.2 to 10.25 us. R12 is still open at
slow, where the narrowest width (about 0.56 us) alternates by about 30 ns with period 2. In the
CI run of 3501d12 (extracted ca_core), after the ramp's steering, the pedestal DAC's new units
and the core layout's short commutated drains, the pedestal reads 4.71, 4.86 and 4.96 us and the
nonlinearity 0.12, 0.03 and 0.50 % FS at tt, slow and fast, all points settled. The figures of the CI run are in the README's
results table, and each open case is a row of signoff/pending.

7. State after the own runs of 840d01e
======================================

The own runs of 2026-12-23 and 24 (Own runs, extracted ca_core, other blocks
schematic) give F2, F3, F5 and R16 their figures. F2 and R12 hold over the whole width range at
tt and fast, where every case inside the range is one clean pulse a period, and the narrow row
(GT = 8) holds at every corner. At slow the narrowest width alternates with period 2 at GT = 0
and 15 (signoff/pending, range-narrow-slow). F3 holds against misfires, since no pin load from 0
to 5 pF gives anything but one clean pulse a period, but one 5 pF pin against an empty one moves
the full-scale width by up to 1.24 % FS (pins-capacitance). R16 holds: the fast full-scale pulse
ends 0.40 us before T/2, and the codes that ask for more than T/2 (OT = 31 with GT = 0, and with
GT = 15 at fast) clip with EQ firing. F5 is built and run: the step is followed within 1 % FS in
four and five periods, and two spontaneous width errors at constant pressure stay open
(step-event). The ``.ci/run`` of 840d01e met every transistor row at the three corners on the
extracted core except cmfb_stability (50.8 deg at fast, five recorded attempts), and took 72
minutes. The run of d5f7719 gave the same figures in 79 minutes (ci-time).

8. State after the model, logic and flow benches
=================================================

The real-number model, the sequencer's logic bench, its reset test and its stock OpenROAD flow are
rows of the CI run now, and the model fault (the clip detector's sampling gate wired to Q) and the
logic fault (the count's saturation guard lost) are caught by them. The model agrees with the
transistors at dC = 0.15 pF within 0.21 % FS at the three corners (model bench, extracted ca_core).
The sequencer gained a reset synchroniser, because RST_N was released straight into every flop
(Design failures, "Logic bench and sequencer"), and its flow closes with 0.09 ns of hold slack at
the fast corner. The selftest bench takes its TCK from a behavioural source, which cuts its cost
about threefold with the same count, and the temperature bench runs the ends of the range only. The
CI run of d81b251 took 58.6 minutes, over the aim of 30 (ci-time). The fast corner's pedestal point
scatters by about +-8 ns from period to period, at the edge of the 10 ns settled rule
(fast-pedestal-scatter). The figures of the CI run are in the README's results table.

9. State after the first looks at the open rows
================================================

The constant-pressure error of the step bench (step-event) is reproduced exactly by a rerun that
saves the comparator, the clip detector and the ramp. It is no false equalising pulse and no ramp
event: vd gains about 21 mV in phase A from 0.5 us after Q trips, so its source lies in the core
or the comparator's load, and the next run saves the core's nodes around 1960 us. The ramp servo's
spread over 40 seeds at slow (ramp-mismatch) is repeated, with the pump's weak-inversion current
ratio as the estimated main term. A CMFB with a faster sink gate line meets the 60 deg margin on
the schematic bench, but is held on its branch until the whole circuit has run on it. The leakage
of the current amplifier at fast (8.3 pA against 7) is listed as missed.
