# Design failures

Each failure met while building capwidth, its cause and its fix. Figures are from schematic
simulations (signoff sim) unless a line says otherwise.

## Kit and simulator

- **No model above L = 20 um.** `nfet_01v8` and `pfet_01v8` with L > 20 um give "could not find a
  valid modelname". Fix: series stacks of L = 20 um units.
- **Fatal model error at ss for a long, narrow NMOS.** `nfet_01v8` at W 0.42 / L 20 stops with
  "Pclm negative" at ss. Fix: W >= 0.5 um for long `nfet_01v8`.
- **`pfet_01v8_lvt` has no model under L = 0.35 um.** Fix: L >= 0.35 um.
- **The plain `pfet_01v8` needs about 1 V of |Vgs|** at 100 nA (W/L 4/2: 0.97 V at tt 27 C, 1.11 V
  at ss -40 C), too much at 1.62 V. Fix: analog PMOS are `pfet_01v8_lvt`.

## bias, ramp, rbuf

- **rbuf as a folded cascode had a dead state.** Cause: its PMOS sources carried less than the tail
  (1.7 against 2.8 uA), so both fold nodes could collapse with OUT floating; the operating point
  found that state at ss -40 C. Fix: a mirror OTA with input cascodes whose gates follow the tail,
  the same gm at half the current.
- **rbuf's tail mirror gave 4.8 uA for 3 uA.** Cause: a 1 um-wide reference against wider copies
  (narrow-width shift of the threshold). Fix: a 2 um reference.
- **The ramp could not rise when its charge current was a copy of Iramp.** Cause: at the fast corner
  the servo drove Iramp to about 0.5 nA; the ramp then never reached the low level, and the pump
  kept pulling down, so it never recovered. Fix: the charge current comes from the bias line.
- **Servo undershoot with a 0.9 pF hold capacitor.** Cause: with the bias cell in place the swing
  fell to 0.15 V at tt. Fix: 1.06 pF and retuned pump currents (tt only; see the servo entries
  below for slow and fast).

## ca, cmfb, ca_core

- **Input loop phase margin 35 deg at first.** Cause: 0.2 pF at the booster output put its pole too
  near the input node's. Fix: 0.8 pF gives 64 to 68 deg over the corners.
- **Phase C slope 48 % off in the slope bench.** Cause: the measuring window opened 1 us after the
  SIM edge, inside the mirrors' settling tail. Fix (bench): later windows and a whole-period charge
  figure; the settling itself cancels in the loop as long as it is the same at both IM edges.
- **False 100 mV dips at the inputs (bench).** Cause: a PULSE source with zero width for the sensor
  triangle jumped 0.6 V at each period start. Fix: PWL.

## ramp servo (second cut)

- **Servo failed at slow and fast.** Cause: the swing's reference was one narrow PMOS |Vgs| below
  a VDD-referenced top (0.36 to 0.72 V over the corners), and the always-on top clamp leaked during
  the fall (at tt 15 % of Iramp, at fast enough to make a false equilibrium at 27 nA). Fix: levels
  referred to VSS (a long NMOS diode near its zero-TC density sets 0.75 V +-0.7 %), the clamps'
  drains opened while CK = 0, and a replica detector (one Cramp unit discharged by Iramp / 4),
  since a timing detector cannot give a swing below its own reference.
- **Pump ripple equal to the loop gain.** Cause: the pump acted on the control voltage directly,
  so Iramp moved +-35 % within a period. Fix: a pump capacitor joined to the hold capacitor only
  while CK = 1, so Iramp steps once a period.
- **Pump ratio and pump current moved with the corner.** Cause: weak-inversion units at unequal
  drain voltages, and a narrow long device setting the pump current. Fix: every pump unit and
  diode cascoded, and the pump current from four series units of the bias device.
- **Low-threshold switches leaked.** Cause: lvt switches leaked about 1 nA at tt into the pump and
  nanoamps into the ramp and replica at ff 85 C, and the servo cycled. Fix: standard-Vt switches.
- **Discharge units left saturation at 3 x Iramp,** so the replica fell like an RC and the
  detector reversed (a limit cycle). Fix: 2/8 units with wider cascodes.
- **IRM was 1.064 x the discharge current at tt.** Cause: the NMOS diode at its own Vgs while the
  sinks sat at 0.2 V. Fix: a cascoded diode (0.999 at tt).
- **The ramp's bottom left rbuf's input range** (whole circuit at tt: VS stopped following VR
  below about 0.515 V, and the pulse width drifted). Cause: the window's foot was one lvt NMOS
  |Vgs| (0.39 V) above VSS, so the bottom was 0.51 V at tt and 0.41 V at fast, against rbuf's NMOS
  input pair. Fix: a standard-Vt diode places the window 0.1 to 0.13 V higher (0.61 to 1.22 V at
  tt, 0.73 to 1.33 V at slow, 0.52 to 1.13 V at fast); the buffer bench now tests 0.5, 0.9 and
  1.35 V.
- **Still open:** the servo settles in 11 periods at slow (goal 10; its loop gain follows the bias
  current, about 0.4 there), alternates Iramp by +-1.5 % period to period at fast (loop gain about
  1.2), and IRM / I(discharge) is 0.95 at fast.

## comp, glue, mdac, pdac

- **pdac unit ratio.** A single nfet 0.42/12 gave a unit of 0.039 IM instead of 0.021 IM
  (narrow-width and model-bin effects); seven of mdac's quarter units in series still gave
  0.0254 IM. Fix: eight in series, the last an eighth: 0.407 IM at code 16.
- **mdac output flatness.** A plain weak-inversion mirror moved 9 % over 0.35 to 0.7 V even at
  L = 16 um. Fix: standard-Vt bottom units under lvt cascodes on the same gate line: 0.12 %.
- **pdac off leakage.** One off switch let 16 pA through at ff 85 C. Fix: two in series, 9 pA
  (4 % of an LSB; still open).
- **Comparator hysteresis.** A cross-coupled ratio of 1.15 gave only 4 mV (the weak-inversion
  formula overestimates); 1.4 gave 16 mV. Fix: 1.3, 7.6 to 11.9 mV over the corners.
- **One-shot device.** nfet 0.42/20 stops ngspice at ss -40 C (model bin, Pclm < 0). Fix: 0.42/15.
- **glue flops raced.** Flops that took both clock phases from shared inverters, one of which
  also drove the one-shot's gates, overlapped their clocks on the slow edge and raced through at
  the CK fall at ff 85 C, so EQ fired falsely. Fix: flops that make both phases locally from one
  input, and a separate clock driver for the one-shot.
- **Polarity slips in glue,** caught by its bench: the one-shot used D for /D, and SIM took /OUT
  for OUT. Fixed.
- **Self-test count read twice the ticks in d_cosim.** An adc_bridge with a band (0.6 to 1.2 V)
  passes each edge through X, and the Verilog counted 0 -> X -> 1 as two edges (704 for 352).
  Fix: one threshold at mid-supply.

## Whole circuit

- **Whole-circuit benches started far from balance.** Cause: the operating point puts the
  integrator's outputs where leakage leaves them (vd = -1.5 V at tt) and the servo's hold node at
  0 V, so 8 periods were not enough to settle. Fix: benches/settle.inc starts the hold nodes,
  the ramp (at the foot of its fall, where it is at a CK rise) and vd near their settled values.

## Whole circuit, first full run (signoff run, schematic)

- **Full-scale pulse 12 % short (nonlinearity 2.1 % FS at tt, 2.8 % at fast).** Cause: IM was
  steered into the summing nodes; at full scale its edge comes with OUT's fall about 3 us before
  the CK rise, and the regulated input loop needs about 10 us to settle (its second pole is
  gm/C of the 1.2 to 1.5 pF on each pin), so MODn swapped the pins while they were still 2 to
  3 mV off and 5 to 7 fC a period moved between the halves. Fix: IM is steered into the mirror
  diodes of ca through a cascode; the input loop no longer sees it (0.37 % FS at tt).
- **A first cut of that fix had no cascode.** The IM port followed the mirror diodes (1.0 to
  1.2 V), out of mdac's range, and the pulses jumped between 6.2 and 8.7 us. Fix: the cascode
  holds the port at 0.44 to 0.58 V; its gate diode was widened (W 4 / L 4) after a long one put
  the cascode in triode at slow.
- **Span 4 % low everywhere.** Cause: the gain rests on the ramp's whole capacitance, and rbuf's
  input pair adds 0.17 pF to the 4.14 pF MIM at tt. Fix: ten 0.398 pF units, so Cramp' = 4.14 pF.
- **Pedestal 5.53 us at tt (typical row: at most 5.35 us).** Cause, measured by integrating the
  steering switches' currents over a period: dI is 0.54 % larger while CK = 1 than while CK = 0
  (26.48 against 26.34 nA, +0.29 us), Iped/IM is 0.408 (+0.10 us), and ca's output conductance
  adds about +0.06 us. Fix for now: pdac's fixed units 3 -> 1, so the typical codes give 0.357 IM;
  the trim's reach moves by two codes. Still open: the dI asymmetry itself in ramp (each 1 fC a
  period is 48 ns of pedestal), which will drift with temperature and corner.
- **Temperature bench started far from balance away from the corner's own temperature.** Cause:
  the servo's hold voltage moves about -1.9 mV/C, and the start state was the corner's; the slow
  corner at 55 and 85 C had not settled in 6 periods (widths swinging by 1 us). Fix:
  benches/settle.inc takes the temperature (tic) and starts VH and VR where the servo settles at
  that temperature.
- **Self-test count 411 at tt (limit 339 to 367) in the first run.** It came with the other faults
  of that run (pedestal 5.5 us, the compressed top); after the fixes above the counts are 360, 352
  and 360 at tt, slow and fast; which of those fixes cured it was not isolated.
- **Supply row missed at slow: 0.69 % FS against 0.5 % (run of 2026-12-22, schematic).** The width
  changes by 121 ns between 1.62 and 1.98 V at ss -40 C; tt 0.44 %, fast 0.16 %. Cause not yet
  isolated (candidates: switch charge that moves with the supply, the servo's level chain, the
  ramp's top near VDD at 1.62 V). Open, first attempt.
- **Offset row missed at slow: 11 of 40 seeds outside +-20 % FS (worst 46 % FS).** Cause: the
  current amplifier's mirror and sink units (40 to 80 um2) give sigma(Ios) about 0.8 nA on CI
  against the plan's 0.15 nA, and the booster pairs give sigma(Vos) about 2.3 mV between the
  summing nodes (the own row offset_vos: worst -5.2 mV against 3 mV). Open, first attempt: the fix
  is area (about 300 um2 a device, from scaling the measured sigma with 1/sqrt(area)) or chopping
  the mirrors.
- **Recovery after a range fault takes 5 periods, not 3 (own run make windup, tt).** Cause: the
  clip detector's equalising pulse resets vd at the next CK rise, but the loop then decays at its
  own rate, (dI - IM - Isig) / (dI + IM - Isig), about 0.37 a period; after a stopped CK the first
  pulses clip and the decay starts later. Open, first attempt; a likely fix is to equalise to
  the settled CK-rise level of vd rather than to vd = 0 (not tried).

## Clean pulses and measurement

Figures in this section are from the schematic with the first-cut current amplifier (CI 1.5 pF,
dI and Iped through the mirrors), run on 2026-12-23 by `signoff sim` at the corners named.

- **Comparator too slow and too wide for short pulses.** The first cut's single latch (ratio 1.3
  in weak inversion) gave 7.6 to 11.9 mV of hysteresis and about 0.4 us of delay. Fix: a
  preamplifier whose gain is set by a load ratio (a = 0.65) ahead of a small latch (ratio 1.6),
  and an output copy of one latch node against a fixed sink. Result: 1.4 to 2.9 mV, 106 to
  144 ns at 9 mV/us, 0.15 to 0.18 mV rms, at most 2.85 uA (`make comp`). Two sizings were
  dropped on the way: latch loads at L = 0.5 um lost their hysteresis at fast (0.12 mV), and
  preamplifier loads of 2.8 um at 0.6 uA met the noise but took 175 ns at fast.
- **Flop L raced at the CK rise at slow, so EQ fired without a fault.** CKB's edge is slow at
  the slow corner, and the slave's input gate was still on when the master opened. The glue
  bench had not shown it because it ended at the CK rise where it happened. Fix: each flop
  squares its clock with two inverters and shuts the slave one inverter ahead of the master.
  The glue bench now runs to 520 us with the narrowest (0.5 us) and widest (24.985 us) pulses,
  and EQ fires only after the two planted faults at every corner.
- **Figures taken before the loop settled.** The measurement now fails a run whose mean width
  over the last two periods differs from that of the two before by more than 10 ns. With six
  periods from the start state it failed the vlag run at tt (159 ns) and five of the eight range
  cases at tt (up to 262 ns). The run length is one parameter, settle_periods in
  benches/start.inc.
- **The first period of a run is not a settled period.** At dC = 0 the first phase A rises
  16 to 17 mV more than a settled one (tt, OT = 0 and 31), and the output common mode swings from
  0.85 to 0.65 V in its first 5 us, because the inputs and the common-mode loop start from a DC
  operating point that carries no sensor current. The error of the first pulse runs from +1.3 us
  at dC = 0 to -3.65 us at full scale (nl at tt, ten periods). Fix, first attempt: the start
  state carries a correction linear in dC fitted to that run (benches/start.inc). Before the
  fit, dC = 0 still moved 22 ns over the last two periods of ten, with a slow tail of about
  -20 ns a period whose cause is not isolated (in a three-period run at OT = 31 the servo's hold
  node drifted +0.3 mV a period). With the fit and ten periods the nl run at tt settles at every point (at most 6.1 ns over two
  periods), but the tail is still there (dC = 0: 5.02 us falling to 4.95 us over ten periods).
  The fit cannot raise vd above VL at full scale: a start above VH sets Q, flop H flags a clipped
  pulse at the first CK rise and EQ empties CI, so the start is held 1 mV below VL. Open.
- **The narrowest width is not one clean pulse a period on the first-cut current amplifier.**
  At OT = 0, dC = 0 the loop cycles with period 3 or 4 at tt, slow and fast (at slow 8.88, 4.69,
  1.75 us, no pulse, EQ). Cause: vd keeps rising for about 1.5 us after the CK fall, because dI
  and Iped pass the mirrors. The phase-B line lies 34.7 mV above vd at the CK fall (v_lag, tt,
  `make vlag`), against a budget of 1 mV. Fix: the revised current amplifier (dI and Iped past
  the mirrors, CI near 0.75 pF). Open until it is run.
- **Recovery after a range fault took 5 periods.** The equalising pulse left vd at 0 early in
  phase A, so the first pulse after the fault came out about 6 us long and the loop decayed from
  there at about 0.37 a period. Fix: EQ now holds CI shorted until about 8.5 us into phase A, so
  that vd at the CK fall is near what a mid-range width needs. At tt and dC = 0.145 pF the third
  pulse after an open pin or an over-range is within 0.11 us (0.6 % FS) (`make windup`). The
  ends of the range were not run, and a hand estimate leaves about 1.7 % FS at dC = 0.
- **No recovery help after a stopped CK.** Neither flop is clocked while CK is low, so no flag
  is set and no EQ follows the restart. After a 200 us stop the widths are 20.59, 19.19, 17.87
  and 15.92 us against 13.73 us (tt). Open: a CK-low timeout that sets a flag is the likely fix
  (not built).
- **The width jumps at slow.** In the nl run at slow (ten periods) the width at FS/4 settled
  to 8.81 us and then jumped to 11.22 us in the ninth period; 3FS/4 and FS jumped by 7 and 6 us
  in their second and third periods. Cause not isolated when this was written; the first cut's
  nl run at slow had no such jump, so the new comparator or glue is suspected. Open.
- **The 10 ns rule meets the time step.** With "tran 20n" the widths step in quanta of 10 to
  20 ns (tt and fast), about the size of the rule. At fast the servo's dither adds to it, so the
  rule failed at three of five nl points after ten periods. A largest step of a few ns would
  resolve the widths at a cost in run time that has not been measured. Open.

## ca revision 2

Figures from schematic runs of 2026-12-23 (signoff sim), on the revision that moves MODn to the
common-gate drains.

- **Common-gate device out of headroom at slow.** Cause: mirror units at 0.3 V overdrive put the
  mirror diodes (and so the common-gate drains) at 0.58 V at ss -40 C and 1.62 V, level with the
  summing nodes; the input loops railed. Fix: mirror units of 216 um2 at about 0.2 V overdrive
  (drains at 0.69 V against 0.59 V at the pins), and a wider booster input to keep the pins low.
- **Output common mode at 1.26 V at slow, PMOS output cascodes in triode.** Cause: each output
  sink was one unit of the CMFB's two-unit diode, so the CMFB ran out of range once the mirrors
  carried their standing current. Fix: each sink equal to the CMFB's diode (first W 2 against the
  two-unit diode; now one unit each, see the CMFB entry below).
- **Cascode mismatch reached CI unswapped.** The NMOS cascodes (W 1 / L 2) held the sinks' drains
  at 0.16 V, and each swap recharged a sink's drain between two levels that the cascodes' mismatch
  set apart: a share of 0.76 % FS (sensitivity 0.22 % FS per mV) and a core bench sigma of 1.36 %
  FS (40 seeds, slow). Fix: W 4 / L 4 cascodes on both rails and VNC raised to put the sinks at
  0.29 V: sensitivity 0.031 % FS per mV, sigma 0.69 % FS.
- **CMFB margin overstated by its bench.** The cmfb bench opened the VCMFB wire with a voltage
  probe alone, assuming the sink gates far more resistive than the cmfb diode. With about 2 pF of
  sink gates and a diode of about 1 MOhm they are comparable near 50 kHz, so the bench read 63 deg
  where a double injection (voltage, then current) reads 36.5 deg for the first-cut CMFB at the
  ends of the swing, and 20.8 deg at vd = 0, where the pairs' gain is highest (tt). Fix (bench):
  double injection, a third point at vd = 0, and the continuous phase folded into (-360, 0].
- **CMFB unstable at vd = 0, open.** Attempts to raise the common-mode transconductance to 1 uS
  and the linear range to +-250 mV a side, each by double injection at tt: tails of 300 nA with a
  fixed source at the fold (1.4 uS, 34 deg at the ends); MIM feedforward from each output onto
  VCMFB, up to 1.8 pF (62 to 68 deg at the ends over the corners, but -7 deg at vd = 0, and the
  whole circuit's common mode rang at 90 kHz, one pulse in six 167 ns short at dC = 0); a
  source follower driving VCMFB (-24 deg at vd = 0, the unit diode behind it still slow). Kept:
  the first-cut CMFB with 1.8 pF from each output to VSS, 62 to 72 deg at the ends and 50 to 57
  deg at vd = 0, at 0.5 uS. The capacitors act as 0.9 pF across the outputs, so the split CI is
  0.1 pF. Still open: 1 uS, the linear range (the common mode moves 152 to 172 mV at
  vd = +-0.5 V) and 60 deg at vd = 0. Third attempt; a fix needs a faster sink gate line.
- **Split output sinks, not kept.** Each sink was split into a fixed part on a new line VBN
  from IB_CA (the XMS units, about 25 nA) and a trimming part on VCMFB (two W 0.5 / L 2 units),
  both before the swap switches; in cmfb the sensing drains were mirrored onto VCMFB with the
  reference drains returning their share there, so the pairs rested near balance, with 150 nA
  tails and VCMFB at about 0.1 pF. The cmfb bench (schematic) gave 70.1 deg and 1.17 uS at tt,
  75.9 deg and 0.69 uS at slow, 60.4 deg and 1.31 uS at fast, the common mode moving 13 to
  27 mV to the ends. The core bench (slow, 40 seeds, schematic) then gave an offset sigma of
  7.93 % FS against 0.59, with one seed at -23.3 % FS, so the change was reverted. Suspected
  cause: the trimming units' mismatch (about 5 mV at W 0.5 / L 2) against a sink current that
  the faster loop now follows within each phase, which the swap does not cancel; not yet
  separated from the settling spread (tau 0.9 to 8.0 us) that the same run reports. At slow
  both pairs still leave their range at 250 mV a side.
- **Input settling at 5 pF.** With 0.8 pF at the booster output the loop crossed at 43 kHz and
  needed 12.6 us to settle within 1 % at tt with 5 pF on the pin. Fix: 0.51 pF, 9.0 us at tt and
  8.5 us at slow, margin 65 and 67 deg.
- **Input settling at fast, open.** At ff 85 C the common-gate drains sit about 0.5 V under VDD,
  where the return source (Vov 0.45 V) is near triode, so its output conductance takes part of
  each step for several microseconds: 11.7 us at 0 pF and 14.8 us at 5 pF against 10 us (own
  bench pins_in). Tried: return W 1.2, Vov about 0.55 V (12.4 and 14.9 us); W 1.8, Vov about
  0.45 V (11.7 and 14.8 us, kept); W 3.6, Vov about 0.3 V (4.1 and 13.0 us, but the return
  source's noise rises by half and the inputs' budget of 3e-26 A2/Hz is spent). At 5 pF the loop
  itself also rings at fast (61.7 deg). Open, third attempt.
- **Phase B slope short of 20 mV/us.** With the CMFB's 1.8 pF per output the capacitance across
  the outputs is about 1.1 pF with parasitics, and vd falls about 17 mV/us after the CK fall near
  dC = 0 (whole circuit, tt, read from vd), against 20 mV/us in the clean-pulse budget. The split
  CI is already at 0.1 pF; the slope now waits on a CMFB that needs less capacitance. Open.

## Noise bench

Figures from `signoff sim` of benches/noise.sp with the extracted ca_core, at tt, slow and fast.

- **The comparator's noise was read at its latch.** The bench referred the noise at the latch
  nodes (xcmp.a, xcmp.b) to the input with the latch in a stable state, where its gain from the
  input is small, and divided by a typed slope of 9.2 mV/us: 3.6 mV rms and 390 ns, most of a
  2.27 % FS jitter at tt. Fix: the noise is read at the preamplifier's outputs (xcmp.n1, xcmp.n2)
  with vd 5 mV off centre, 54 to 63 uV rms from 10 Hz to 1 MHz, over phase B's slope from a
  transient of the core (13.1, 14.5 and 16.0 mV/us at slow, tt and fast): 4.7 to 4.9 ns.
- **Chopped flicker counted as if it were not chopped, and the summing nodes' noise left out.**
  The bench averaged the whole CI noise density from 10 Hz to 20 kHz, flicker of the commutated
  and swapped units included, and had no term for the pins. Fix: the core's spectrum is held
  flat below 2 kHz (3.4e-27 to 3.9e-27 A2/Hz of flicker removed), the IM path keeps its flicker
  from its own circuit, every spectrum is weighted by one period's sinc^2, and the pins' charge
  C_S v_n is demodulated from CK's odd harmonics. Result: 0.418, 0.473 and 0.515 % FS at slow,
  tt and fast (sigma_ca 66 to 78 ns, sigma_en 31 to 44 ns). The fast corner misses the row's
  0.5 % FS, and every corner misses the 0.4 % aim. With 5 pF pins the pins' term grows to 103
  to 149 ns and the total to 0.70 to 0.96 % FS. Open.

## Integration of revision 2

- **dI larger in CK = 1 than in CK = 0, moving with the supply.** The own bench
  benches/own/supply_parts.sp (ramp, DACs and stmux as transistors, bench sources at the summing
  nodes' level) put the ramp's and DACs' share of the pedestal's change from 1.62 to 1.98 V at
  +43 ns at slow (dI's asymmetry between the halves, 208 against 251 ns of pedestal), +22 ns at tt
  and +21 ns at fast. Cause, in part: the hold switch XMT1 of the servo left its channel charge on
  CH2 at the CK fall, so VH and Iramp sat about 0.4 mV and 0.5 % higher through CK = 0 than through
  CK = 1, by an amount that follows VDD. Fix: XMT1 doubled and a half-size dummy XMT1D on CKB; the
  asymmetry's change over the supply fell to +23 ns at slow, +6 ns at tt and +17 ns at fast. The
  rest of the asymmetry (180 to 290 ns of pedestal over the corners) is a spike of about 1.3 fC at
  each CK rise and a 0.3 % difference of the mean current, with a ripple of about +-2 nA from the
  servo. Not isolated further; the pedestal trim absorbs its mean.
- **Start state of the whole-circuit benches off by 30 mV after the core changed.** The settled
  CK-rise level of vd at tt is -168 mV at dC = 0 and -31 mV at full scale with ca revision 2
  (read from vd in a ten-period run), against -197 and -14 mV from the first cut's formula. Fix:
  the integrating capacitance of the formula (0.913 pF) and a term linear in dC refitted to those
  levels (benches/start.inc).
- **A false equalising pulse in the middle of phase A.** With the start state fixed, the
  full-scale run at tt still showed one 0.9 us EQ pulse 2.6 us after a CK rise. Flop H's master
  node jumped from 0 to 0.91 V when Q rose while its clock was steady high, and hung near mid-rail
  for 0.9 us, so H read 1 while the one-shot was open. See the glue entry below for the cause and
  fix.
- **Cause of the false equalising pulse, and what was done.** Flop H's storage nodes are held by
  keepers of W 0.42 / L 1, far weaker than anything else on those nodes. With the trapezoidal rule
  and 20 ns steps, a Q edge while the clock was steady set the master near mid-rail for 0.9 us
  (no real latch hangs that long: the rule neither damps nor regenerates a mode much faster than
  the step). With Gear integration the same run had no false EQ through four periods, but the
  slave node still fell from 1.8 V to 0 in one 9 ns step with its clock, master and Q steady (while
  the one-shot was closed, so EQ stayed low apart from a pulse under 1 ns at the next CK rise).
  Full-strength keepers removed the jumps in the whole circuit, but then the master lost the fight
  with its clocked feedback gate at the clock edge and took the wrong level (glue bench at tt: EQ
  at 0 and 50 us instead of 150 and 250 us); L = 0.4 keepers failed the same way. Kept: the
  first keepers and Gear integration for every simulation of the project (signoff's [spice]
  options). Open: a flop whose feedback gate opens only after its input gate has closed, so the
  keepers can be strong, and a check of the whole circuit with a smaller largest time step.
- **The simulator let the clip detector's latches jump.** Reading the glue bench's nodes step by
  step showed flop H's master and slave flip together in one 0.6 ns step during a CK edge, with
  the master's input gate shut and its keeper on. No device drives such a jump. ngspice's
  truncation-error control weighs each step's charge against CHGTOL (1e-14 C by default), and a
  latch node of a few fF swings under 1e-14 C, so a step in which Newton lands on the latch's
  other stable state is never rejected. With chgtol = 1e-16 the glue bench still failed, with
  1e-17 it passed at tt, slow and fast. Fix: chgtol = 1e-17 beside Gear in both configurations'
  [spice] options.
- **Flops rebuilt.** The flops now make two non-overlapping phases from their clock with a
  cross-coupled NOR pair, and hold each latch with a clocked inverter that is off while its input
  gate is on, so the keepers are as strong as a logic gate and nothing races at either edge. The
  slave now opens about six gate delays after the CK rise, later than the one-shot started, so a
  flag left from the last period gave EQ a glitch of a few ns at each CK rise (glue bench: EQ at
  150 and 200 us). Fix: the one-shot's clock passes two L = 1 inverters first, so P starts after
  flop H has taken Q. Glue bench at tt, slow and fast: EQ at 150 and 250 us only, 20 ns of extra
  EQ at most. The start state sets both masters too, since a master left to the operating point
  flagged a clip in the first period (first width 6.78 us against 4.78 us settled, tt, dC = 0).
- **Flop L flagged a narrow pulse as missing.** At slow with OT = 0 (narrow bench) the settled
  width is near 0.46 us, and in some periods Q rises 20 to 110 ns after the CK fall because vd
  still climbs there. Flop L took /Q at the CK fall, read no pulse and fired EQ (at 400 us in the
  run). Fix: latch S is set by OUT during phase B and flop L takes /S at the CK rise, so it flags
  only a phase B without any pulse. The glue bench's ninth period now has Q rising 50 ns after the
  CK fall, and EQ stays low there at every corner.
- **The refitted start lost the first pulse at OT = 0.** The -29 mV term that makes the first
  width right at dC = 0 and OT = 16 started the narrowest case at slow 15 mV too low, so vd was
  still under VH at the first CK fall, flop L flagged, and the run spent eight periods recovering.
  Fix: the term fades out linearly below a width of 5 us.
- **The narrowest width at slow alternates.** With EQ silent, the narrow bench at slow still does
  not settle: 0.53, 0.41, 0.56, 0.45, 0.53, 0.36, 0.56 us, the short ones starting 43 to 111 ns
  after the CK fall. Where Q rises after the CK fall, the width falls faster than vd at the CK
  fall does, so the loop's gain per period exceeds two and it cycles with period 2. The clean-pulse
  inequality holds at 0.5 us, but OT = 0 gives about 0.46 us at slow because the pedestal there
  is 4.69 us. Open: the pedestal's spread over the corners (4.69, 4.78, 5.23 us at slow, tt,
  fast) is being narrowed, which raises the narrowest width at slow.
- **The simulator still flipped flop H, as Q switched.** In the range bench at tt (OT 31, GT 15,
  full scale) EQ rose 0.95 us after a CK rise in the eighth period: in the 8 ns step in which the
  comparator began to trip, flop H's master and slave both came out in their other state, with
  the master's input gate shut and Q still low, in spite of chgtol = 1e-17 and clocked keepers.
  Fix: 18 fF MIM on each flop's latch input nodes and on S, which made the same run clean. The
  flops then take about 3 ns at slow, so the one-shot's two delay inverters went to L = 2 (the
  glue bench at slow showed a sub-ns EQ at 200 us with L = 1), and S starts set in every start
  state, since the one-shot now starts after flop L has read S at a run's first CK rise.

## Jitter, third attempt

Figures from `signoff sim` runs of 2026-12-23: the noise bench on the extracted ca_core, the
input and pins_in benches on the schematic ca_in, and the core bench on the extracted ca_core
with 40 seeds at slow. The shares below come from a per-device .noise summary of the noise
bench's own deck at fast (state A, CI current at 4 kHz, summing node from 10 kHz to 10 MHz).

- **The inputs' bias is a third of the jitter at fast, not most of it.** Before this attempt the
  fast corner read 90.1 ns rms (0.515 % FS, 8114 ns2). Every device current that reaches an
  output counts once input-referred, so the output sinks and mirror units weigh as much as the
  inputs' sinks and returns. The split is given in the table below.

  | term | ns2 at fast | share |
  |---|---|---|
  | input bias sinks XIS (224 nA each at fast) | 1750 | 22 % |
  | return sources XIR (160 nA each) | 840 | 10 % |
  | output sinks XMS | 1730 | 21 % |
  | mirror units XMP | 1310 | 16 % |
  | IM path (mdac, pdac) | 430 | 5 % |
  | summing nodes (sigma_en, 145 uV): booster 70 %, common-gate device 15 %, VBP line 9 % | 1945 | 24 % |
  | comparator | 22 | 0.3 % |

  The 0.4 % aim is 4900 ns2. With the sinks and returns silent the fast corner would still read
  74 ns (0.42 % FS), so the aim cannot be reached through the inputs' bias alone. Both are
  already bound by headroom at fast: S sits at 0.47 V with the sink at the edge of saturation,
  the return source has 0.61 V under VDD, and IB_CA is 135 nA there against 100 nA at tt, so
  both carry about 30 % more than at tt. Less current costs gm_cg, which sets the pin's pole
  with 5 pF.
- **Booster at three units, compensation scaled by three.** XBL W 3 (37.5 nA at tt), XBI W 3,
  XCC 1.53 pF: sigma_en fell from 44.1 to 31.6 ns and the fast corner to 0.480 % FS. The loop's
  crossing fell to 58 kHz at tt (1 pF), and the own pins_in settling at tt rose from 4.67 and
  9.03 us to 5.31 and 10.20 us at 0 and 5 pF. Not kept.
- **XBI at W 3 moved S.** With XCC at 1.28 pF the crossings came back, but S fell by 22 mV at
  fast (a W 1 device has the higher threshold), which takes headroom from the sink, and the
  5 pF settling at fast read 14.93 us. XBI at W 2 keeps S at 0.47 V.
- **Booster at three units, XBI W 2 / L 10, XCC 1.21 pF.** This held every input figure at or
  below its value before, and gave 0.489, 0.452 and 0.402 % FS at fast, tt and slow
  (sigma_en 35.0 ns at fast). The core bench gave -1.49 to 1.44 % FS over the 40 seeds.
  Replaced by five units.
- **Less bias in the inputs, not kept.** Sinks at W 1.2 and returns at W 1.15 (about 130 and
  80 nA at tt, Is unchanged) with the three-unit booster cut sigma_ca at fast from 77.9 to
  72.0 ns (0.458 % FS), and the return source came out of triode in pins_in (3.9 us at 0 pF
  at fast). The pin's
  pole fell with gm_cg, though, so the margin at 5 pF fell to 57 to 61 deg and the 5 pF
  settling rose to 16.1, 13.5 and 11.4 us at fast, tt and slow. With XCC at 1.57 pF the margin
  came back (62 to 65 deg), but the settling at 5 pF stayed at 16.8, 11.3 and 10.0 us.
- **Output sinks at a larger overdrive, scratch only.** Sinks XMS at W 0.84 and the CMFB diode
  units at W 0.42 (ca.spice and cmfb.spice, outside this attempt's files, not committed) cut
  sigma_ca at fast by 2.3 ns (0.477 % FS), moved the output common mode up by 27 mV, and left
  the cmfb bench without an operating point at slow.
- **Kept: booster at five units, XBI W 3 / L 10, XCC 1.78 pF.** The results per corner are
  given in the table below. DRC, LVS, extraction and the planted fault of ca_core pass (signoff
  run signoff/ca_core.toml --only drc,lvs,pex,lef,lock, then --only faults), at 630.9 x
  643.8 um.

  | figure | slow | tt | fast |
  |---|---|---|---|
  | jitter, % FS (before) | 0.398 (0.418) | 0.446 (0.473) | 0.481 (0.515) |
  | sigma_ca, ns (before) | 65.3 (65.9) | 72.5 (73.1) | 77.7 (78.4) |
  | sigma_en, ns (before) | 23.7 (31.4) | 28.4 (38.4) | 31.8 (44.1) |
  | jitter with 5 pF pins, % FS (before) | 0.563 (0.700) | 0.654 (0.840) | 0.730 (0.962) |
  | input_stability, deg (before) | 79.3 (80.8) | 78.7 (79.5) | 77.6 (77.6) |
  | pins_in 1 % settling at 0 pF, us (before) | 4.12 (4.39) | 4.63 (4.67) | 11.69 (11.70) |
  | pins_in 1 % settling at 5 pF, us (before) | 7.28 (8.49) | 8.36 (9.03) | 14.64 (14.80) |
  | core_offset over 40 seeds, % FS (before) | -1.94 to 2.13 (-1.95 to 1.79) | | |

  The jitter row now holds its 0.5 % limit at every corner and the 0.4 % aim at slow only. The
  CI current noise (sigma_ca) is nearly unchanged, and reaching the aim at tt and fast needs
  less noise from the output sinks and mirror units as well as from the inputs. The output
  sinks run near 0.1 V of overdrive as one W 2 / L 60 device (the CMFB diode equals one sink),
  and the mirror units near 0.2 V. The booster costs 0.18 uW more at tt.

  The core bench's sigma is 0.84 % FS as before. Its seeds' values do not carry over from one
  layout to the next (the three runs of this attempt share no pattern seed by seed), so the
  largest of 40 moves between about 1.4 and 2.1 % FS for an unchanged spread.
- **The pins_in figure at fast is mostly its bench's.** benches/input.sp and
  benches/own/pins_in.sp bias the inputs from fixed 100 nA and 12.5 nA bench sources, while
  IB_CA is 72, 100 and 135 nA at slow, tt and fast. Their drain load is four W 6 / L 18 devices
  in series, where the core's diode is one W 3 / L 18 unit, so at fast the drain sits at 1.52 V
  against 1.37 to 1.40 V in the core, and the return source is in triode in the bench only. A
  scratch copy of pins_in at fast with 135 nA and 16.9 nA bias, a W 3 unit diode and a W 3
  output unit (not committed) settled in 2.96 and 10.50 us at 0 and 5 pF before this attempt,
  and 3.04 and 10.45 us with the booster kept here.

## Input benches

Figures from `signoff sim signoff/capwidth.toml input` and `signoff sim signoff/capwidth.toml
pins_in` at slow, tt and fast, on the schematic ca_in, before and after the fix below.

- **The input benches biased ca_in unlike the IP.** benches/input.sp and benches/own/pins_in.sp
  fed VBS and VBR from fixed 100 nA bench sources and VBP from 12.5 nA, while IB_CA from the bias
  cell is about 72, 100 and 135 nA at slow, tt and fast. Each drain was loaded by four W 6 / L 18
  PMOS in series instead of a W 3 mirror unit through MODn, so at fast the drain sat at 1.52 V
  against 1.39 V in ca, and the return source was in triode in the bench only. The 0 pF settling
  of 11.69 us at fast came from that. Fix: both benches take IB_CA from the bias cell into a copy
  of ca's whole Bias section, and load each drain with copies of MODn and of the mirror units
  with their swap switches and cascodes, held at an output common mode of 0.67 V. input.sp holds
  phase A (X onto DP, which also takes a 10 nA IM, and R onto DN), where the sensor's current
  into X is largest. pins_in holds phase B, the state after its slope reversal (a CK fall), with
  each input onto its own DN and no IM. In a scratch operating point of ca, cmfb and the bias
  cell in phase A (not committed), the drains match the new input.sp within 0.1 mV (X at 1.091,
  0.764 and 1.395 V at tt, slow and fast).

  The figures before and after the fix are listed in the table below.

  | figure | slow | tt | fast |
  |---|---|---|---|
  | input_stability, deg (before) | 79.4 (79.3) | 78.7 (78.7) | 77.4 (77.6) |
  | input loop crossing of X, kHz (before) | 63 (86) | 75 (74) | 92 (67) |
  | pins_in margin with 5 pF, deg (before) | 65.5 (64.8) | 63.9 (63.8) | 61.7 (62.1) |
  | pins_in 1 % settling at 0 pF, us (before) | 5.47 (4.12) | 4.51 (4.63) | 3.10 (11.69) |
  | pins_in 1 % settling at 5 pF, us (before) | 10.25 (7.28) | 8.19 (8.36) | 8.96 (14.64) |

- **The 5 pF settling misses its 10 us goal at slow by 0.25 us.** The drain current of the 5 pF
  input crosses its final value 2.0 us after the reversal, overshoots by 18.8 % at 3.9 us, and
  rings down with a half period near 10 us and an envelope time constant of 2.15 us (-0.18 % at
  14.0 us), so it enters the 1 % band at 10.25 us. With the booster as an integrator crossing at
  wb and the pin's pole wp = gm_cg / C_S, the common-gate current follows the sensor's current as
  wp (s + wb) / (s^2 + wp s + wp wb). Fitted to the waveform, wp is 2 pi 148 kHz and wb
  2 pi 54 kHz (fu_5 reads 57 kHz), and this transfer gives 9.99 us and 17 % overshoot. The pin's
  pole (gm_cg near 5 uS after the reversal, 5.77 pF on the pin) sets the decay, and the zero at
  the booster's crossing sets the overshoot. That crossing falls with IB_CA at slow, where each
  VBP unit carries 9 nA against 12.5 nA at tt. Slew takes no part, because GO moves by 10 mV at
  2.2 mV/us at most, while the booster's 35 nA can drive about 18 mV/us into XCC. A scratch copy
  of ca_in with XCC at 90 % of its area (not committed) raised fu_5 at slow to 62 kHz and settled
  in 9.41 us, with 63.8 deg at 5 pF. Open: spice/ was not changed in this work.
- **At fast the 5 pF figure is set by the first undershoot,** -1.11 % at 8.4 us. A residue of up
  to 0.28 % follows at both pin loads over the next 15 us, while the drain settles 80 mV lower
  as the mirror diode's gates charge. It is most likely the output conductance of the return
  source and the common-gate device, and it stays inside the 1 % band.


## Offset bench, one seed

Figures from benches/offset.sp at slow: the loop opened, ramp, bias, stmux and DACs from their
schematics, ca_core extracted. The bench holds no comparator and no glue.

- **Seed 32 read 30.1 % FS in the CI run of revision 2.** Cause: the self-test multiplexer's flop
  changed state inside the simulator. At the CK fall at 75 us one time step of 0.57 ns spanned
  both clock edges of the flop, and the slave's storage node and its feedback node fell from
  1.62 V to 0.45 and 0.37 V within that step, so Q rose with TEST low. From 75 to 100 us VS was
  held at VTOP and VT followed the ramp, and the self-test pair's charge reached CI in the period
  that gives I0 (0.48 nA against -0.01 nA). The bench's blocks have not changed since that run,
  and its deck without chgtol=1e-17 gives 30.15 % FS again. With that option, in [spice] since commit
  3cfb89f, the same deck takes about 40 steps through that edge, the slave node dips by 60 mV and
  recovers, Q stays low, and the figure is -0.32 % FS. No fault of the circuit was found. The
  bench now prints the largest Q of the flop after its first CK rise (stmux_q_max), so a flip
  shows in the figures.
- **Three periods left the ramp's servo unsettled.** The servo gains about 0.4 a period at slow,
  and a seed's mismatch moves its settled hold voltage by 10 mV or so from the start state (VH
  0.909 V at the start, 0.897 V settled in seed 32 and 0.917 V in seed 31). With I0 from period 2
  and I1 from period 3, I0 still moved 13 pA a period in seed 32, and the figure was -0.32 % FS
  against -1.56 % FS after ten periods. Fix (bench): ten periods with the 7 us pulse in period 9,
  and I0 the mean of periods 8 and 10, so that a linear drift cancels. The bench prints that drift
  (drift_pct_fs, 0.08 % FS in seed 32) and the ramp's last swing.
- **The ramp's start state was chosen by the supply.** ramp_ic.inc and start.inc took the process
  corner from VDD, so the crossings slow_hv and fast_lv, and the own bench supply_parts at
  `--at vdd`, started the servo from the other corner's hold voltage (0.557 V where slow needs
  0.909 V). The offset bench then read 7.9 and 125.6 % FS. Fix: the process is read from the
  kit's corner shift of the lvt NMOS threshold (sw_vth0_sky130_fd_pr__nfet_01v8_lvt, +19 mV at ss,
  -19 mV at ff), the device whose threshold VH sits on, and in ramp_ic.inc the temperature follows
  the process, since .param cannot read it. The three corners of the limits keep their values.
- **Result.** The 40 seeds at slow give -4.40 to -0.91 % FS (sigma 0.81), with the drift from
  period 8 to 10 at -0.06 to 0.35 % FS and Q of the self-test flop under 1.2 mV in every seed
  (`signoff sim signoff/capwidth.toml offset --corner slow --samples 40`, run on 2026-12-23).
- **The servo's swing spreads with mismatch, open.** The same run reads the ramp's swing at
  0.445 to 1.038 V over the seeds (sigma 0.13 V) against 0.594 V in the nominal sample, and the
  foot of the fall at 0.378 V in seed 39, below the 0.5 V that rbuf was tested at. The span rests
  on Cramp' and not on the swing, so the offset figure hardly moves, but the window of the ramp
  does. The servo's mismatch-sensitive parts (the pump's unit ratio, the replica's discharge unit,
  the level diode MZ) were not separated. No row samples the swing.

## After the glue rebuild

- **A false equalising pulse is still seen.** In the CI run of c29ccd8 (nl bench at tt, dC =
  0.145 pF) the width fell from 13.358 to 12.368 us in period 9 and recovered after it, the mark
  of an EQ. A copy of the nl deck that also saved the clip detector's nodes (tt, the bench's own
  loop over the first three points, then that point alone) gave the same event at 407.486 us,
  7.5 us into phase A: flop H's master node went from 0 to 1.68 V in one accepted step of 8 ns
  after a rejected 20 ns step, with Q low, the flop's clocks steady and nothing else moving. The
  copy run earlier the same day had missed it because build/layout/ca_core.gds was older than
  the inputs' booster change, so the netlist differed from CI's. Cause: a latch whose keeper can
  turn its node over within one time step has a second solution at every step, and ngspice can
  land on it. The 18 fF on the node only makes that rarer, because a keeper of 0.42/0.15 devices
  still moves it by volts in 20 ns. Fix: the clip detector holds its flags on nodes with no
  keeper. HB is /Q sampled by a transmission gate that shuts at the CK rise, and S is set by the
  pulse and cleared only after P has ended, so both are read while P is high and neither can
  settle anywhere else. Each sits on a 50 fF MIM, and the gates and stacks that touch them use
  L = 1 to keep leakage small: over the glue bench at fast (ff, 85 C) HB and S stay within 0.12 V
  of their rails during P, and the glue's supply current fell from 1.14 to 0.86 uA there. The
  same deck at tt then gave no EQ (runs eqs and glue of 2026-12-23). The nl bench at tt and slow
  after the change had no EQ in any of its ten points: pedestal 4.782 and 4.684 us, span 17.323
  and 15.339 us, nonlinearity 0.53 and 0.30 % FS, settling 3.1 and 9.7 ns (run nl of 2026-12-23,
  extracted core). At slow the pulse at dC = 0 still wanders by about 15 ns from period to
  period, so its settling figure sits close to the 10 ns rule.
- **Sampled nodes need a state that a transient sets.** The same change was tried on the
  self-test mux's flop, whose latches hold with 0.42/0.15 feedback inverters (one such jump had
  already explained a bad seed of the offset bench). Its slave then floated at the operating
  point while CK was low, settled at 0.81 V by leakage and half opened both mux paths, so the
  supply bench at slow started 2.2 us from balance (first width 2.51 us against 4.67 settled, run
  stq of 2026-12-23), and a small-signal bench such as noise would have no defined operating
  point. The flop keeps its static latches. The clip detector keeps its sampled nodes, because
  its flags are read only in whole-circuit transients, which set them with .ic.

## Row benches' bias

Figures from `signoff sim` runs of 2026-12-23 in this work, before and after the fix below: cmfb
at slow, tt and fast on the schematic ca and cmfb, core with 40 seeds at slow on the extracted
ca_core (signoff/ca_core.toml), drift with 40 seeds at slow on the extracted ca_core, and rin,
leak and ca_slopes once at tt on the extracted ca_core. The bias cell is simulated from its
schematic in every run, because it has no layout.

- **The row benches biased the core unlike the IP.** benches/cmfb.sp, core.sp, drift.sp and the
  own benches rin.sp, leak.sp and ca_slopes.sp fed IB_CA and IB_CMFB from fixed 100 nA bench
  sources, while the bias cell gives about 72, 100 and 135 nA at slow, tt and fast, which also
  move with temperature and spread with mismatch. Fix: each bench instantiates the bias cell and
  wires IB_CA and IB_CMFB to the core as spice/capwidth.spice does, through 0 V sources that
  print both currents. IB_RAMP and IB_BUF end in W 2 / L 2 lvt diodes and IB_CMP in a W 2 / L 4
  lvt diode, as in ramp, rbuf and comp. signoff/ca_core.toml lists ca_core alone, so core.sp
  includes spice/bias.spice, the same netlist that signoff/capwidth.toml supplies as its cell
  (both configurations give the same core figure at tt, -0.393 % FS). IDI, IM, IPED, the sensor
  drive and the clocks are unchanged.

  The figures before and after the fix are listed in the table below.

  | figure | slow | tt | fast |
  |---|---|---|---|
  | IB_CA from the bias cell, nA (cmfb bench) | 72.1 | 100.2 | 134.8 |
  | cmfb_stability at vd = 0, deg (before) | 56.6 (57.3) | 53.7 (53.7) | 50.8 (49.9) |
  | cmfb margin at the ends of the swing, deg (before) | 71.0 (72.2) | 66.1 (66.1) | 62.8 (61.6) |
  | common-mode loop crossing at vd = 0, kHz (before) | 26.8 (34.1) | 32.2 (32.1) | 38.6 (31.1) |
  | gm_cm_us (before) | 0.39 (0.48) | 0.52 (0.51) | 0.60 (0.51) |
  | cm_shift_mv (before) | 166 (152) | 165 (165) | 160 (172) |

- **cmfb_stability is still missed,** by 3.4, 6.3 and 9.2 deg at slow, tt and fast. The loop
  gain falls at 20 dB/dec from a few hertz (71 dB at 10 Hz at tt), so the output common mode is
  the first pole. A scratch copy of the bench's own deck (not committed, 50 points a decade) also
  printed the transfer from the output common mode to VCMFB with the loop closed, which is
  cmfb's diode driving the sink gate line. That transfer falls 3 dB at 48.8, 52.0 and 56.0 kHz
  at slow, tt and fast, against loop crossings of 27.5, 32.2 and 37.9 kHz, so the sink gate line
  costs 29 to 34 deg at the crossing, and poles further up cost another 4 to 5 deg. Both the
  crossing and this pole scale with the bias current, so the real bias moves the margin by less
  than 1 deg. 60 deg needs the VCMFB pole at about 2.2 times the crossing (about 83 kHz at
  fast), or the crossing lowered to about 26 kHz there.
- **Core offset and drift with the real bias.** core_offset over 40 seeds at slow reads -2.61 to
  +0.81 % FS (mean -0.64, sigma 0.92) against -1.94 to +2.13 (mean -0.38, sigma 0.84) before, on
  the same layout and seeds. The bias cell's own mismatch is now in the run: IB_CA spreads from
  54.9 to 98.0 nA over the seeds (sigma 9.7 nA, 13 %), and IB_CA and IB_CMFB differ by up to
  19 nA in one seed. The offset follows IB_CA only weakly (correlation 0.16). In the seed with
  the lowest bias (sample 15, 55.5 nA) the CI current of periods 2 and 3 agrees within 0.1 % over
  the windows where their drives are equal, so the figure comes from a settled core.
  offset_drift reads -0.74 to +0.55 % FS (sigma 0.31) against -0.86 to +0.70 (sigma 0.34)
  before. At ss and 1.62 V, IB_CA averages 72.2, 86.9 and 99.4 nA at -40, 27 and 85 C, while the
  mean offset stays at -0.64, -0.62 and -0.63 % FS, so the fixed IM and IDI of the bench add no
  visible drift of the mean.
- **Own benches at tt.** rin reads 1.029 kOhm (1.032 before) and leak 5.79 pA (5.79). ca_slopes
  is unchanged by the bias, but its expected slopes still used the first cut's CI (two 19.4 um
  MIM squares) and a 14 um CMFB capacitor, an effective 1.74 pF, so the slopes read 52, 44 and
  111 % over the expectation in phases A, B and C. Fix: the expectation uses revision 2's CI
  (two 5 um squares) and the CMFB's 30 um capacitors, 1.03 pF. The errors are now -10.3, -15.0
  and +24.1 %, with -5.0 and +1.8 % over the whole halves and -6.2 % over the period. The
  remaining error is not explained by this work.

## Fast corner

Figures in this section come from whole-circuit runs with the extracted core and the other blocks
schematic, ten periods from the start state, run on 2026-12-23 with `signoff sim`. The diagnosis
runs are copies of the nl deck in a scratch configuration that also save vd, the mirror diodes
DP and DN, and the currents at the IDI, IM and IPED ports of ca_core. A charge ledger over the
last whole period then splits each settled width into the parts of the charge balance:
0.5 Q_ped(CK = 1) / IM, dI's charge in CK = 1 less that in CK = 0 (0.5 dQ / IM), IM's own
difference between SIM high and low, the sensor's part dC dVs / IM from the swing of VS, and a
residue that the current amplifier and its switches set.

- **Pedestal 0.44 us longer at fast than at tt.** The ledger at dC = 0 gives the parts below
  (ns of width, base design, runs probebase at tt and probe at fast).

  | part | tt | fast | fast - tt |
  |---|---|---|---|
  | Iped/IM (pdac) | 4566 | 4674 | +108 |
  | dI asymmetry (ramp) | 203 | 266 | +64 |
  | IM asymmetry (ramp through mdac, SIM edges) | -16 | -23 | -7 |
  | residue of the current amplifier | 32 | 305 | +272 |
  | settled width | 4784 | 5222 | +438 |

  The comparator's delay and hysteresis (121 and 142 ns, 2.5 and 1.4 mV at tt and fast), CI and
  the phase-B slope need no term: the ledger closes on the port charges alone, and vd runs the
  same course at both corners (-169 and -167 mV at the CK rise, +63 and +68 mV at the CK fall).
  The commutation charge of MODn at the CK edges is part of the residue, but it is nearly the same
  at both corners (DP - DN at the CK rise less that at the CK fall: 45.5 mV at tt, 41.0 mV at
  fast), so it does not make the spread. The residue's own +272 ns was not isolated further; it
  follows the temperature (temp bench below).
- **The ramp kicked its current lines at each CK edge.** XMH, the 2.5 Iramp charge source on the
  master line VPR, was switched off in CK = 0, so it fell into triode at every CK fall and came
  back at every CK rise; VPR stepped by -10 and +8 mV, and IDI rose from 22.4 to 29 nA at the CK
  rise and took 1 to 2 us to recover (fast, scratch copy of supply_parts). The replica's
  discharge unit ran Crep down to VSS in the last 10 us of CK = 0, left saturation, and kicked VND
  by +8 mV at the CK rise. XMYH did the same to VBP by 2 mV. Fix: XMH and XMYH are steered to VSS
  by twins of their switches, so their drains stay within a few 100 mV and they stay saturated,
  and the replica's discharge unit is steered to VDD once Vrep has crossed VLO (DN), so Crep stops
  near VLO. dI's asymmetry at fast fell from 275 to 176 ns with XMH alone and to 53 ns with all
  three (supply_parts deck), 42 ns in the whole circuit, and IM's from -23 to -15 ns.
- **Iped/IM moved with the corner.** pdac's unit, seven 1/4 devices and one 1/8 in series, gives
  Iped/IM 2.1 % more at fast and 1.2 % less at slow than at tt (DC deck: IRM 99 nA, ports at
  0.5 V), because a weak-inversion stack at low Vds does not follow L scaling, and the L = 4 and
  L = 8 bins move in opposite directions with corner: stacks of 1/4 alone gave +3.8 and -3.2 %,
  four 1/8 and one 1/4 gave -4.9 and +9.2 %. Fix: four 1/4 and three 1/8, which gives 0.3709,
  0.3678 and 0.3825 at tt, fast and slow (-0.8 % at fast, +3.1 % at slow). The slightly lower
  ratio at fast takes back part of the residue there, and the higher ratio at every corner
  replaces the pedestal that the ramp's fix removed.
- **Result of both fixes.** The nl bench after both fixes gives the pedestals below (runs nl at
  fast and tt; slow was not rerun, and the ledger predicts about 4.85 us there from the parts of
  the last CI run and the DC ratio). The ramp and DAC parts come from the supply_parts deck at
  1.8 V and 1.98 V.

  | figure | tt before | tt after | fast before | fast after |
  |---|---|---|---|---|
  | pedestal (us) | 4.78 | 4.684 | 5.229 | 4.943 |
  | span (us) | - | 17.37, not settled | 19.740 | 19.756 |
  | nonlinearity (% FS) | - | about 0.5, not settled | 1.56 | 1.48 |
  | dI asymmetry part (ns) | 213 | 33 | 275 | 53 |
  | Iped part (ns) | 4560 | 4636 | 4659 | 4655 |

  At tt the nl run did not finish as a row: its 3FS/4 point took a false equalising pulse in the
  eighth period (next entry), so the post failed. Its full-scale point also dropped to 15.67 us
  in the second period and still moved 13.1 ns over the last two (rule: 10 ns), so the tt span and
  nonlinearity above are estimates, not results: they use that point's last two pulses (22.056 us)
  and a probe run of the same design at 3FS/4 that settled at 17.622 us without an EQ pulse. The
  fast pedestal is 157 ns under the 5.1 us aim, and tt keeps only 34 ns above its 4.65 us floor,
  so about 1 % more Iped/IM at every corner would centre the two. The full-scale pulse at fast
  now ends 0.30 us before the CK rise. The servo, trim and narrow benches were rerun after the
  pdac attempts below, the range bench was not.
- **False equalising pulse at tt, 3FS/4, with the new glue.** EQ rose at a CK rise with Q low
  all through the preceding phase C (probe run of the base design at tt, dC = 0.2175 pF, 10th
  period: width 17.77 then 13.96 us; vd reset from -64 mV to 0). The nl run of the changed design
  took the same kind of event in its 8th period (17.62, then 13.96 us), while a probe of the
  changed design with more saved nodes did not, so the event depends on the time steps and is not
  caused by the ramp or pdac changes. It lies in the glue's clip detector (not changed here). Open.
- **Nonlinearity at fast: the current amplifier remembers where IM sat.** Against a straight
  line through the middle points, the width at fast gains an excess E that grows as the pulse
  ends closer to the CK rise: about 18, 85 and 460 ns with 10.1, 5.3 and 0.04 us between OUT's
  fall and the CK rise, close to 460 ns exp(-t / 3.2 us), so the end-point line tilts and the
  middle points fall 1.3 to 1.5 % FS below it. Cause: in phase C IM sits in DN, and the mirror
  diodes move by about 20 mV each way over a few microseconds (the mirrors' pole), so DP - DN at
  the CK rise is +20 mV after a long phase C and -4 mV after the 40 ns one at full scale. MODn
  then moves the common-gate drains dx and dr between DP and DN with that difference, and their
  charge goes to the mirrors. The drawn core puts about 80 fF of wiring on each of dx and dr
  (extracted netlist), so the step is large: from 3FS/4 to FS the residue rises by 285 ns with
  the extracted core and by 24 ns with the schematic (same corner, same DP - DN swing of 26 mV).
  Lowering the fast pedestal does not cure it: at 3.2 us a few tenths of a microsecond of margin
  changes E little. The fix lies in ca and its layout (not in the blocks changed here): MODn placed
  beside the common-gate devices, so that the long wires belong to DP and DN, which are not
  commutated, or a cascode between MODn and the diodes. Open.
- **Temperature drift at fast.** The temp bench at fast after both fixes gives drift_pct_fs = 0.96 %
  FS (run temp at fast, limit 1.5; 1.89 % before). The widths at dC = 0.15 pF are 14.815, 14.786,
  14.762, 14.775 and 14.931 us at -40, -10, 27, 55 and 85 C, so the worst part is the last 30 C:
  +156 ns from 55 to 85 C against +13 ns from 27 to 55 C. That steep rise matches the residue of
  the current amplifier (32 ns at tt, 305 ns at ff 85 C, the table above) rather than the ramp or
  the DACs, whose parts change by tens of ns over the corners. Whether it moves the pedestal or the
  span was not separated (no dC = 0 run at ff 27 C); a run of the ledger deck at ff 27 C and
  85 C would tell, and the likely place is the common-gate inputs, whose return source is near
  triode at ff 85 C (see "Input settling at fast"), so that its current follows the drain voltage
  that MODn commutates.

## Commutated drains in the drawn core

Capacitances in this section are the wiring of one net in Magic's extraction of ca_core
(`signoff extract signoff/ca_core.toml ca_core`, capacitance only, every coupling summed). The nl
figures come from `signoff sim signoff/capwidth.toml nl --corner fast`, run on 2026-12-23 with
ca_core extracted and the other blocks schematic, ten periods. The schematic reference is the
same bench with `--schematic`, which gives 0.29 % FS. Two of the three allowed layout attempts
were used.

- **MODn's drains carried 80 and 85 fF of wiring.** Cause: layout/ca_core.tcl joined every net
  found in two channels by a metal1 spine at the left of the rows, and MODn stood in a free NMOS
  row ten rows above the common-gate and return-source rows, so dx and dr ran through the spine
  column and across the whole width of three channels. Fix (attempt 1, 9429cd8): MODn's four
  switches stand outside the dummies of the common-gate row, X's pair on the left and R's on the
  right, the return sources' row follows that row, and dx and dr take the tracks nearest their
  rows and are joined by a short metal3 joint beside the devices. dx and dr fell to 12.9 and
  11.9 fF, and DP and DN, which now carry the long wires, rose from 219 and 224 to 238 and
  245 fF. The nonlinearity at fast fell from 1.48 % FS (the run recorded under "Fast corner",
  not repeated) to 0.73 % FS, but the pedestal and full-scale
  points still stood 62 and 84 ns above the schematic's.
- **The mirror and sink units' drains were commutated with 77 to 95 fF.** Cause: the same spine
  routing put mp1 to mp4 (the mirror units' drains, which XWP moves between dsp and osp at each
  CK edge) and ms1, ms2 (the sinks' drains, moved between yp and yn by XWS) across the array to
  their switches in the free rows. Fix (attempt 2, 3b0cb0c): the swap switches stand left of the
  dummies of the mirror row and the sink row, next to the drain segments, and these nets also take
  the nearest tracks. mp1 to mp4 now carry 7.0 to 17.2 fF and ms1, ms2 7.2 and 10.9 fF, while the
  cascode sources dsp, dsn, osp and osn, which hold their voltage across a CK edge, rose from 12
  to 27 fF to 90 to 96 fF. The nonlinearity at fast is 0.49 % FS, every point settled and with
  one pulse a period. The core_offset spread at slow, 40 seeds, fell from sigma 0.91 to 0.54 %
  FS. The remaining 0.2 % FS above the schematic (full scale 17 ns higher, the middle points
  about 20 ns lower) was not isolated. It stays above the 0.3 % FS goal of
  nonlinearity_stretch.
- **The tt pedestal fell under its floor with the short mirror drains.** The charge that mp1 to
  mp4 moved at each CK edge had been part of the pedestal. Without it the nl bench at tt gives
  4.626 us (extracted ca_core, attempt 2), 24 ns under the 4.65 us floor of pedestal_typical,
  and 4.883 us at fast. With about 4.6 us of the pedestal set by Iped/IM, 0.5 % more Iped/IM
  lifts tt over the floor, and about 5 % centres tt and fast in the 4.65 to 5.35 us window. That
  lies in pdac and was not changed here. Open.

## CI run of 3501d12

Figures from `.ci/run` in a fresh clone of 3501d12 with an empty HOME (extracted ca_core, other
blocks schematic).

- **One mismatch seed leaves the ramp far off.** In the offset bench at slow, seed 19 gives
  -12.1 % FS (the other 39 lie within -1.8 and +1.2 % FS in this run), with the ramp's foot VR at
  0.447 V against 0.68 V, a swing of 0.97 V against 0.64 V, and a drift of 6.8 % FS a period
  still at the end of the ten periods. The row's limit (+-20 % FS) holds, but a part like this
  would read with a span far from its trim. The seed was inside -4.4 to -0.9 % FS in the CI run
  of c29ccd8, before the ramp began to steer its charge and replica currents, so the steering,
  probably the replica's stop at VLO under mismatch, is the first suspect. Not yet isolated.
- **The supply point at ss and 1.98 V settles slowly.** dC = 0 at 1.98 V fell from 4.948 to
  4.876 us between periods 4 and 10 and still moved 20 ns over the last two, so the row is not
  measured at slow. The start state is fitted at 1.62 V, and at 1.98 V it leaves the loop about
  0.1 us high. Its last widths put the supply figure near 0.1 % FS at dC = 0.

- **Pedestal centred between the tt floor and the fast aim (pdac, attempt 1 of 3).** pdac's units
  went from 1 to 1.015 um wide, with their cascodes, which raises Iped/IM by 1.9 % at tt, 1.7 % at
  fast and 2.0 % at slow (DC ratio deck, IRM 99 nA, ports at 0.5 V). The nl run at tt then settles
  at every point (7.3 ns at most) with a pedestal of 4.778 us, a span of 17.366 us and 0.56 % FS,
  and no equalising pulse; at slow the pedestal is 4.903 us. The first pulse at tt lies within
  34 ns of the settled width at dC = 0, so the start state was left as it was. The full-scale
  point still starts 1.06 us short, because its start is held 1 mV under VL.
- **The narrowest pulse was lost at slow once the ramp's asymmetry was gone.** With attempt 1
  the narrow bench at slow (OT = 0, dC = 0) gave 1.10, 0.74 and 0.52 us, then no pulse in the
  fourth period, a true range flag with EQ at 200 us, and 6.81, 3.18, 1.58, 0.90 and 0.58 us
  after it. vd at the CK fall fell by half each period to 1.4 mV, under the comparator's upper
  trip point. Cause: OT = 0 keeps only 1/17 of Iped, plus the part of the pedestal that is not
  in Iped/IM. The ramp's fix took about 180 ns of dI asymmetry out of that part, so the width at
  OT = 0 fell from about 0.46 us to about 0.31 us at slow (4.88 us / 17 + 0.03 us). A higher
  pedestal barely helps, because 2 % more Iped/IM adds only 5 ns there. Fix (attempt 2): pdac
  gets two fixed units, and its unit is cut to 0.0210 IM, so that code 16 keeps its Iped/IM and
  OT = 0 gets 2/18 of it. The pedestal step becomes 1.51 % FS at tt, as planned, and the reach is
  -24 and +22.5 % FS. The narrow bench at slow then gives one pulse a period, EQ low, 0.609 us.
- **Attempt 2's unit drifted with temperature (pdac, attempt 3 of 3).** Attempt 2 cut the unit
  current with a fifth 1.06/4 device in each stack. Iped/IM then rose by 1.0 % from 27 to 85 C at
  fast, where the rest of the circuit already rises, and the temp bench at fast went from 0.96 to
  1.24 % FS (+217 ns at 85 C). Fix: four 1.015/4 and three 1.015/9 in each unit. Its Iped/IM
  holds within 0.03 % from 27 to 85 C at fast and rises 2.0 % at -40 C, as the earlier unit did,
  and it is 1.2 % lower at fast and 3.8 % higher at slow than at tt. A unit narrower than 1 um
  was not used, since the kit's next bin down doubles the corner spread (-2.5 and +5.0 %).
- **The narrow bench's ten periods are too few at slow.** With attempt 3 the narrowest case at
  slow holds one pulse a period with EQ low, but its first pulse is 1.25 us long. It decays by
  about 0.6 a period, and a 16 ns step in the eighth period leaves the last pair means 15.3 ns
  apart, so the ten-period run fails the 10 ns rule. Run for 16 periods
  (`--at settle_periods=16`), it settles at 0.603 us (0.2 ns over the last periods), clean.
  The start state for OT = 0 was left 8.7 mV above the settled level of vd at the CK fall,
  because a start that is too low loses the first pulse (see "The refitted start lost the first
  pulse at OT = 0"). The same short run failed the rule at tt in the CI run of 71f0c40 (10.5 ns).
  Fix: the narrow and range benches run 16 periods. The narrow bench at tt then gives 0.530 us,
  3.5 ns over the last periods, clean (signoff sim, 2026-12-23, extracted ca_core).

The figures after the third attempt are given in the table below (runs nl, narrow and temp,
extracted core, other blocks schematic; narrow with 16 periods).

| figure | tt | slow | fast |
|---|---|---|---|
| Iped/IM at code 16 (DC) | 0.3783 | 0.3925 | 0.3737 |
| pedestal (us) | 4.775 | 4.932 | 5.017 |
| span (us) | 17.372 | 15.389 | 19.764 |
| nonlinearity (% FS) | 0.55 | 0.27 | 1.51 |
| full-scale pulse's end before the CK rise (us) | 2.85 | 4.68 | 0.22 |
| narrowest width, OT = 0, clean (us) | 0.576 | 0.603 | 0.753 |
| temperature drift at 0.15 pF (% FS) | | | 0.95 |

The nonlinearity at fast is still the current amplifier's memory of where IM sat (above), and the
slightly higher pedestal there (+74 ns) moves it from 1.48 to 1.51 % FS.

## Own runs of 2026-12-24

Figures from `make range`, `make pins` and `make step` on the circuit of 71f0c40 (extracted
ca_core, other blocks schematic), recorded in doc/own-runs.md.

- **The narrowest width at slow alternates, and grows with GT = 0.** At OT = 0 and dC = 0 every
  period holds one pulse and EQ stays low, but the width alternates with period 2: by about
  +-15 ns with GT = 15, and with GT = 0 from +-15 ns to 0.494 and 0.616 us by period 16. GT = 0
  carries the least IM, so phase B falls slowest there, and a pulse whose Q rises after the CK
  fall loses more width than vd lost at the fall (the loop's gain a period passes two, as in "The
  narrowest width at slow alternates" above). The case is the clean-pulse budget's, with phase B
  at 14.5 mV/us against 20 (signoff/pending, phase-b-slope). Not mended: the pedestal trim's
  reach sets the narrowest width, and the slope waits on a CMFB with less capacitance. Open.
- **A spontaneous width error at constant pressure.** In the 100-period step run at tt, with
  the pressure steady at 1.2 atm, period 40 came out 1.59 us long (about 21 fC more on CI at the
  CK fall, taking phase B at 14.5 mV/us and CI at 0.91 pF) and decayed over five periods, and period 49 came out 0.18 us long. EQ stayed low all
  through, so the clip detector is ruled out. The run saved OUT, CK and EQ only. Open.
- **CI took 72 minutes, over the hour.** The `.ci/run` of 840d01e (fresh clone, empty HOME, idle
  machine) took 72 min 16 s of wall time and 438 CPU-minutes in all, and the one of d5f7719 79 min
  and 496 CPU-minutes, with the same figures. signoff starts the benches
  in the order of the rows, so the selftest bench, the longest single run (about 35 minutes a
  corner under full load), began 23 minutes in and set the end. The two configurations now run
  side by side, which saves only the 2.5 minutes of ca_core. Attempt: TCK made as a 4 MHz d_osc
  clock into the sequencer, in place of the analog source. The runs took 13 to 14.5 minutes a
  corner on an idle machine, but at tt and slow ngspice stopped with "time reversal in Icarus
  Shim VPI", because a rejected time step went back behind a TCK event that Icarus had already
  taken, so the change was withdrawn. Fix: TCK comes from a behavioural source, a 5 ns-edged
  square wave (tanh of a sine) that sets no breakpoints, through 1 kOhm with no capacitor, into
  the same adc_bridge. A three-period cut of the bench took 41,200 time points with the pulse
  source, 24,300 with the pulse source and no 5 fF load, 14,000 with the behavioural source and
  13,800 with TCK held low. The whole bench at tt (build/own/selftest_b_tt) gave 344 ticks as
  before, in 22.4 minutes on a lightly loaded machine. An edge reaches the sequencer up to one
  time step (20 ns at most) late, well inside a tick. The temperature bench runs -40, 27 and
  85 C only (the five-point runs put the largest change at an end at each corner). With the
  model, logic, reset and flow benches and two more faults added, the `.ci/run` of d81b251
  took 58.6 minutes and 354 CPU-minutes, under the hour but over the aim of 30 minutes
  (ci-time).

## Logic bench and sequencer (2026-12-24)

- **A tolerance that the specification does not give.** The first cut of the logic bench held the
  typical self-test count to 353.1 +- 6.8 ticks (half a tick and 0.5 % FS a period). The model gave
  344, as the transistors do at tt (CI run of d5f7719), because the pedestal there is 0.29 us
  short, inside the 2 % FS that the pedestal_typical row allows. Fix: the nominal case holds the
  count to the bench's own tally of PWM samples exactly, and to 353.1 +- 19.1 ticks (pedestal
  within 2 % FS and span within 2 %, as the typical rows allow, plus half a tick, in each of 8
  periods); the 4 % window case is unchanged.
- **Reset released with no synchroniser.** RST_N cleared every flop directly, so its release could
  fall inside a flop's recovery window and leave the state machine split. Fix: RST_N still asserts
  at once but is released through two flops on TCK (seq_tb, the reset test and the logic bench pass
  with it).
- **A larger maximum step, not taken.** Raising the simulator's maximum step from 20 ns cuts the
  time points of the tmax-bound stretches, but at 100 ns the offset bench's unsettled seed 19 moved
  by 0.5 % FS and the whole circuit's widths scattered by +-40 ns from period to period, and at 40
  ns the saving was 13 to 20 % for moves of up to 3.5 ns (Own runs, section 21). The benches keep
  20 ns, and the behavioural TCK was taken instead.
- **KLU, withdrawn.** With `.options klu` in the whole-circuit and offset decks, the `.ci/run` of
  678fd9b took 66 minutes and 400 CPU-minutes, and every row came out as before except that the
  fast corner's dC = 0 point (nl_0 and supply at 1.98 V, the same run) failed the settled rule:
  10.7 ns over the last two periods. Its widths scatter by about +-8 ns from period to period with
  either solver (4.9523 to 4.9696 us with KLU, 4.9582 to 4.9663 us with Sparse), so the 10 ns rule
  sits at the edge of that scatter and the solver's rounding decides it. Fix: the decks are back on
  Sparse, whose runs are the ones the rows were met with; the scatter stays open (signoff/pending,
  fast-pedestal-scatter).

## Step event and fast pedestal scatter (branch event)

- **A charge kick in phase A at constant pressure (step-event), first look.** The step bench
  rerun at tt with vd, Q, EQ, the clip detector's HB, S and P, the ramp's VR, VH, VH1, VS and CKB
  saved (benches/own/step.sp, run of 2026-12-24) repeats the event exactly:
  period 40 (CK rise at 1950 us, pulse from 1975 us) gives 11.880 us against 10.29 us, then 10.930,
  10.536, 10.387, 10.325 us, and period 49 gives 10.473 us. EQ has no rise in the whole run, HB,
  S and P follow their usual sequence, and VR, VS and VH match the period before to 0.1 mV. Q
  trips 0.204 us after the midpoint of phase A in both periods, at the same vd. From 0.5 us after
  that trip, vd climbs faster than in the period before, and the difference grows to 20.9 mV by
  the CK fall with a time constant of 2 to 3 us, then stays. The kick therefore lands on CI in
  phase A just after Q rises, from inside the drawn core or the comparator's load on vd, and not
  from the clip detector or the ramp. Cause not isolated: the core's internal nodes (summing
  nodes, MODn's drains, the CMFB) were not saved in this run. No change made.
- **Fast pedestal scatter, first look.** The nl bench at fast (run of 2026-12-24, schematic of the other blocks, extracted ca_core, Sparse) gives at dC = 0 the
  widths 5.132, 5.017, 4.988, 4.969, 4.963, 4.966, 4.958, 4.963, 4.960, 4.961 us, so the scatter
  after the sixth period is about +-4 ns and the settled figure is 2.9 ns. Cause not isolated and
  no change made.

## CMFB compensation and phase B's slope (branch phaseb, not merged)

Figures from `signoff sim` of the cmfb bench (schematic, biased from the bias cell) on
2026-12-24, at tt, slow and fast. Before any change the bench gave 53.7, 56.6 and 50.8 deg at
vd = 0 (gm_cm 0.52, 0.39 and 0.60 uS).

- **Output capacitors halved with a four-unit diode, not kept.** Cause of the slow phase B: the
  1.8 pF from each output to VSS sets the CMFB's crossing but loads CI by 0.9 pF. Change: 0.9 pF
  (21 x 21 um) per output, the VCMFB diode doubled to four W 1 / L 20 units and the fold to
  W 1.4. Result: 46.0, 48.1 and 43.2 deg at vd = 0, worse than before, because the fold and the
  diode doubled together leave the mid-band gain unchanged while the sink gate line (now
  480 um2 of gate) slowed in proportion.
- **Faster sink gate line, kept.** The loop's gain from the common mode to the sinks does not
  depend on the diode's size, because the outputs integrate the common mode and the diode's ratio
  to the sinks sets no current. The diode is now six units of three W 0.5 / L 5 devices in series
  (six sinks' W/L in 45 um2 of gate against 120 um2 before) with the fold at W 4.2, so the diode
  carries about 0.4 uA and the second pole moves up about fourfold. With 1.8 pF kept on each
  output (eight units of W 0.5 / L 10, fold W 2.8): 74.3, 74.1 and 73.7 deg at vd = 0. Output
  capacitors against margin at vd = 0 with the six short units: 0.88 pF (21 x 21 um) 66.5, 65.5,
  66.0 deg; 0.65 pF (18 x 18 um) 59.6, 58.5, 59.0 deg; kept 1.05 pF (23 x 23 um) 70.0, 69.1,
  69.5 deg at tt, slow and fast, 80 to 81 deg at the ends of the swing. gm_cm is 0.37 to 0.40 uS
  and the common mode moves 109 to 165 mV to the ends of the swing. The capacitance across the
  outputs falls from about 1.1 to about 0.75 pF, which should bring phase B near 21 mV/us at tt.
  Not yet run: the whole circuit (nl, noise, narrow, pins), so phase B's slope, the narrow
  pulse at slow and the pin figures are unmeasured on this revision, and benches/start.inc still
  starts vd from the old integrating capacitance (0.913 pF).
  The revision stays on its branch: without a whole-circuit run it could not be taken into the
  sign-off before this stop. The variant with 1.8 pF kept on each output (74 deg at vd = 0) leaves
  phase B, the swing of vd and the start state as they are, so it is the smaller step for
  cmfb_stability alone.

## Ramp servo over mismatch, baseline (2026-12-24)

- **Swing spread repeated, cause estimated.** The servo bench at slow over 40 seeds (schematic,
  `signoff sim signoff/capwidth.toml servo --corner slow --samples 40 -j 3`) gives a last swing of
  0.447 to 1.123 V (mean 0.631, sigma 0.133 V), 28 seeds outside 0.54 to 0.66 V, and 21 seeds
  settling after more than 10 periods (seeds 15, 26, 33 and 34 still moving at period 15). The
  replica capacitance that the bench derives from the replica's slope spans 0.41 to 0.52 pF, about
  5 % sigma. From the kit's mismatch coefficients the pump's Idn/Iup ratio (low-threshold PMOS
  1/4 units and an NMOS 1/4 mirror at 2.6 to 5 nA, weak inversion) has a sigma near 25 %, which
  the swing follows one to one. The replica unit against Cramp's four units gives about 5 %, the
  replica clamp about 2.6 % and the comparator's input pair about 2 %. No change has been
  simulated yet, so none of the three attempts is used.
- **Windup after a CK stop, cause estimated.** While CK is held low the pump's down current keeps
  pulling the hold node VH1 once the replica has crossed, until it rails, and at the restart that
  charge is shared into the second hold capacitor. A fix needs the pump to stop after a bounded
  time without a CK edge. The windup bench's case 3 at tt ran to its end on 2026-12-24 but its
  post printed no figure, so its last recorded figures are those of 2026-12-23. Not mended.
