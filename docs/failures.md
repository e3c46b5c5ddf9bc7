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
