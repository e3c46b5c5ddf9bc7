# capwidth

A capacitance-to-pulse-width readout IP for an industrial MEMS pressure sensor, on SKY130 at
1.8 V (1.62 to 1.98 V, -40 to 85 C). The sensor is a differential capacitor CX beside a dummy
CR = 0.19 pF on a common drive node. Once per period of a 20 kHz clock the IP gives one pulse

    tau = 5 us + 17.5 us * (CX - CR) / 0.29 pF

by charge balance on an integrating capacitor CI. A servoed triangle drives the sensor, each sensor
pin has its own regulated common-gate input, and a commutator at the inputs' drains demodulates the
sensor current into a fully differential current amplifier of gain 1/2. A feedback current IM,
steered by the clock and by the output itself, balances it. The mirror and output-sink units swap
at every clock edge, so their mismatch averages out. The pulse width rests on a capacitance ratio
(sensor to an on-chip MIM), current ratios and the clock period. A 5-bit pin trim moves the
pedestal (1.5 % FS a code), a 4-bit pin trim the gain, and a self-test sequencer (SystemVerilog)
swaps the sensor for an on-chip 0.1 pF pair and counts the pulse width in test-clock ticks. The
limit on power is 60 uW.

Every block is hand-written SPICE on the kit's devices, one block a file in `spice/`. The
integrating core ca_core is drawn by a Magic Tcl script (`layout/ca_core.tcl`) from its netlist and
simulated as extracted in every whole-circuit row. The documents are in `doc/`: the block
interfaces, the design failures met, the design review with its coverage, the own runs, the layout
and the datasheet.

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

## Results

<!-- results: begin -->
Made by tools/results.tcl from the run `signoff run signoff/capwidth.toml` (2026-12-23 00:10 UTC), the run that
`make test` and CI make. Verdict: SIGNOFF OPEN. Every figure is simulated on the
schematic (hand-written SPICE with estimated junction areas and wire loads); no block is extracted
from a layout yet. A row marked pending is listed in signoff/pending with its reason.

| row | result | status |
|---|---|---|
| nonlinearity | 0.456253 % FS (at most 1) at slow; 3 values from 0.26978 to 0.45625 | pass |
| offset | 46.0271 % FS (at least -20, at most 20) at slow sample 31; 40 values from -28.962 to 46.027, 11 outside | fail (pending) |
| temperature | 1.0928 % FS (at most 1.5) at slow; 3 values from 0.88189 to 1.0928 | pass |
| supply | 0.691562 % FS (at most 0.5) at slow; 3 values from 0.15561 to 0.69156, 1 outside | fail (pending) |
| jitter | 0.476871 % FS (at most 0.5) at fast; 3 values from 0.3757 to 0.47687 | pass |
| power | 14.2592 uW (at most 60) at tt | pass |
| selftest | 360 TCK ticks (at least 339, at most 367) at tt; 3 values from 352 to 360 | pass |
| model | there is no [[bench]] named model yet | fail (pending) |
| pedestal_typical | 5.04139 us (at least 4.65, at most 5.35) at tt | pass |
| span_typical | 17.4615 us (at least 17.15, at most 17.85) at tt | pass |
| pedestal | 5.16186 us (at least 4.3, at most 5.7) at fast; 3 values from 4.9374 to 5.1619 | pass |
| span | 19.6446 us (at least 15.3, at most 20) at fast; 3 values from 15.74 to 19.645 | pass |
| cmfb_stability | 74.9235 deg (at least 60) at fast; 3 values from 74.924 to 80.699 | pass |
| buffer_stability | 88.3801 deg (at least 60) at fast; 3 values from 88.38 to 89.234 | pass |
| input_stability | 63.9572 deg (at least 60) at fast; 3 values from 63.957 to 68.35 | pass |
| startup | 10.45 us (at most 50) at slow; 3 values from 10.23 to 10.45 | pass |
| logic_bench | there is no [[bench]] named logic yet | fail (pending) |
| logic_checks | there is no [[bench]] named logic yet | fail (pending) |
| reset_x | there is no [[bench]] named reset yet | fail (pending) |
| reset_cycles | there is no [[bench]] named reset yet | fail (pending) |
| route_violations | there is no [[bench]] named flow yet | fail (pending) |
| setup_slow | there is no [[bench]] named flow yet | fail (pending) |
| setup_fast | there is no [[bench]] named flow yet | fail (pending) |
| hold_slow | there is no [[bench]] named flow yet | fail (pending) |
| hold_fast | there is no [[bench]] named flow yet | fail (pending) |
| offset_vos | -5.22076 mV (at least -3, at most 3) at slow sample 7; 40 values from -5.2208 to 3.0307, 6 outside | fail (pending) |
<!-- results: end -->

## Commands

    make test     # what CI runs: the measurement and logic tests, the layout of ca_core,
                  # signoff run on every configuration in signoff/, then signoff/pending
    make layout   # ca_core drawn from its netlist into build/layout/ca_core.gds
    make demo     # the whole circuit at typical over the sensor's pressure range

Own runs beside the rows are make targets whose results are recorded in `doc/own-runs.md`:
`make range` (width range over both trims), `make pins` (0 to 5 pF on each sensor pin),
`make step` (100 periods tracking a pressure step), `make windup`, `make trim`,
`make servo`, `make crossings` (each block's shortest bench at the crossing corners) and others
listed in the Makefile. `tclsh tools/results.tcl` rewrites the table above from the last
`make test`.

## Required tools

- `signoff`, the project's sign-off command (`signoff help`), installed on the machine. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
  failed is on the list of open items, signoff/pending.
- ngspice 45 with d_cosim, Magic, netgen and KLayout (run by signoff for DRC, LVS and
  extraction), Icarus Verilog 13, Tcl 8.6 with tcllib, and the SKY130 kit under `$PDK_ROOT`
  (sky130A).
