# capwidth

capwidth is a capacitance-to-pulse-width readout IP for an industrial MEMS pressure sensor, on
SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). The sensor is a differential capacitor CX beside a
dummy CR = 0.19 pF on a common drive node. Once per period of a 20 kHz clock the IP gives one
pulse on OUT,

    tau = 5 us + 17.5 us * (CX - CR) / 0.29 pF

by charge balance on an integrating capacitor CI. Its blocks are shown below.

```
             CK --+---------------------------------+--------------------------+
                  |                                 |                          |
  +------+ Iref  +v---------+ VS    +-------+ INX  +v------------------+ outp +v---------+
  | bias |------>| ramp     |------>| stmux |----->| in X -+   MODn   |==CI==| comp     |
  | beta |       | Cramp,   | VT    | MIM   | INR  |       +-> mirrors|      | + glue   |--> OUT
  | mult |       | servo,   |------>| pair  |----->| in R -+   ca     |<cmfb>| (AND /CK)|
  +------+       | buffer   |       +---^---+      +---^--------------+      +----+-----+
                 +----+-----+           | TEST         | dI, IM, Iped            | OUT
                      | Iramp (servoed) |              | steered by CK/OUT       |
                      +--> mdac (GT[3:0]) --> IM, IM-unit --> pdac (OT[4:0]) --> Iped
  capwidth_seq (SystemVerilog, TCK 4 MHz): START -> TEST, counts OUT in TCK ticks over 8 periods -> SDO
```

## 1. Results

The table below is written by the results script from the last `make test`.

<!-- results: begin -->
Made by tools/results.tcl from `make test` of d81b251 (2026-12-24 08:53 UTC), the command that CI runs: `signoff run` on
each configuration in signoff/. Verdicts: ca_core SIGNOFF PASS, capwidth SIGNOFF OPEN. In capwidth every
whole-circuit figure simulates the drawn core ca_core as extracted from its layout (capacitance
only) and every other block as its schematic; benches that open a loop inside ca_core use its
schematic and say so. A row marked pending is listed in signoff/pending with its reason.

| configuration | row | result | status |
|---|---|---|---|
| ca_core | core_offset | -1.22523 % FS (at least -20, at most 20) at slow sample 35; 40 values from -1.2252 to 1.011 | pass |
| capwidth | nonlinearity | 0.492442 % FS (at most 1) at fast; 3 values from 0.016935 to 0.49244 | pass |
| capwidth | offset | -12.0965 % FS (at least -20, at most 20) at slow sample 19; 40 values from -12.097 to 3.1937 | pass |
| capwidth | temperature | 1.24987 % FS (at most 1.5) at fast; 3 values from 0.37665 to 1.2499 | pass |
| capwidth | supply | 0.186009 % FS (at most 0.5) at slow; 3 values from 0.05962 to 0.18601 | pass |
| capwidth | jitter | 0.4809881 % FS (at most 0.5) at fast; 3 values from 0.39812 to 0.48099 | pass |
| capwidth | power | 17.0058 uW (at most 60) at tt | pass |
| capwidth | selftest | 344 TCK ticks (at least 339, at most 367) at tt; 3 values from 344 to 352 | pass |
| capwidth | model | 0.2052 % FS (at most 0.5) at tt; 3 values from 0.109 to 0.2052 | pass |
| capwidth | pedestal_typical | 4.7112 us (at least 4.65, at most 5.35) at tt | pass |
| capwidth | span_typical | 17.4045 us (at least 17.15, at most 17.85) at tt | pass |
| capwidth | pedestal | 4.7112 us (at least 4.3, at most 5.7) at tt; 3 values from 4.7112 to 4.9604 | pass |
| capwidth | span | 15.4392 us (at least 15.3, at most 20) at slow; 3 values from 15.439 to 19.641 | pass |
| capwidth | cmfb_stability | 50.7643 deg (at least 60) at fast; 3 values from 50.764 to 56.563, 3 outside | fail (pending) |
| capwidth | buffer_stability | 88.3801 deg (at least 60) at fast; 3 values from 88.38 to 89.234 | pass |
| capwidth | input_stability | 77.3502 deg (at least 60) at fast; 3 values from 77.35 to 79.402 | pass |
| capwidth | startup | 10.45 us (at most 50) at slow; 3 values from 10.23 to 10.45 | pass |
| capwidth | logic_bench | 0 (at most 0) at tt | pass |
| capwidth | logic_checks | 21 (at least 10) at tt | pass |
| capwidth | reset_x | 0 (at most 0) at tt | pass |
| capwidth | reset_cycles | 4000 (at least 16) at tt | pass |
| capwidth | route_violations | 0 (at most 0) at tt | pass |
| capwidth | setup_slow | 59.3467 ns (at least 0) at tt | pass |
| capwidth | setup_fast | 60.825 ns (at least 0) at tt | pass |
| capwidth | hold_slow | 0.7745 ns (at least 0) at tt | pass |
| capwidth | hold_fast | 0.0895 ns (at least 0) at tt | pass |
| capwidth | offset_drift | 0.2763122 % FS (at least -1.5, at most 1.5) at slow sample 2; 40 values from -0.27453 to 0.27631 | pass |
| capwidth | narrow_clean | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
<!-- results: end -->

In that run (`.ci/run` on a clean clone with an empty HOME, 58.6 minutes on 8 cores) every row
was met at tt, slow and fast except cmfb_stability, whose five recorded attempts are in Design
failures. The model agrees with the transistors within 0.21 % FS, the logic bench, the reset test
and the sequencer's flow meet their rows, and the four planted faults (bias start-up, clip
detector, sequencer count, core layout) are each caught. The own runs of the width range, the pin
loads, the pressure step and the model's sweep are recorded in Own runs, and their misses in
signoff/pending, which `make test` prints.

## 2. Design

A servoed triangle drives the sensor, and each sensor pin has its own regulated common-gate input.
A commutator at the inputs' drains demodulates the sensor current into a fully differential
current amplifier of gain 1/2. A feedback current IM, steered by the clock and by the output
itself, balances it. The mirror and output-sink units swap at every clock edge, so their mismatch
averages out. The pulse width rests on a capacitance ratio (sensor to an on-chip MIM), current
ratios and the clock period. A 5-bit pin trim moves the pedestal (1.5 % FS a code) and a 4-bit pin
trim the gain. A self-test sequencer (SystemVerilog) swaps the sensor for an on-chip 0.1 pF pair
and counts the pulse width in test-clock ticks. The limit on power is 60 uW.

Every block is hand-written SPICE on the kit's devices, one block a file in `spice/`. The
integrating core ca_core is drawn by a Magic Tcl script (`layout/ca_core.tcl`) from its netlist
and is simulated as extracted in every whole-circuit row. The documents in `doc/` are the block
interfaces, the design failures, the design review with its coverage, the own runs, the layout
and the datasheet.

## 3. Commands

The main make targets are listed below.

    make test     # what CI runs: the measurement and logic tests, the layout of ca_core,
                  # signoff run on every configuration in signoff/ (side by side, each into
                  # build/logs/), then signoff/pending
    make layout   # ca_core drawn from its netlist into build/layout/ca_core.gds
    make demo     # the whole circuit at typical over the sensor's pressure range
    make model    # the real-number model against the transistors at each corner
    make sweep    # the model over 0 to 1.6 atm and the trim ends, into build/sweep/
    make flow     # the sequencer through the stock OpenROAD flow, and its picture in doc/

Own runs beside the rows are make targets whose results are recorded in Own runs: `make range`
(width range over both trims), `make pins` (0 to 5 pF on each sensor pin), `make step`
(100 periods tracking a pressure step), `make windup`, `make trim`, `make servo`, `make crossings`
(each block's shortest bench at the crossing corners) and others listed in the Makefile.
`tclsh tools/results.tcl` rewrites the results tables of this file and of the datasheet from the
last `make test`, and `tclsh tools/plots.tcl` draws the datasheet's curves from recorded runs.

## 4. Required tools

The following must be installed on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is on the list of
  open items, signoff/pending.
- ngspice 45 with d_cosim, Magic, netgen and KLayout (run by signoff for DRC, LVS and
  extraction), Icarus Verilog 13, Tcl 8.6 with tcllib, and the SKY130 kit under `$PDK_ROOT`
  (sky130A).
- Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, for the sequencer's flow bench.
- gnuplot, for tools/plots.tcl only (not used in CI).
