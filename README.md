# capwidth

A capacitance-to-pulse-width readout IP for an industrial MEMS pressure sensor, on SKY130 at
1.8 V (1.62 to 1.98 V, -40 to 85 C). The sensor is a differential capacitor CX beside a dummy
CR = 0.19 pF on a common drive node. Once per period of a 20 kHz clock the IP gives one pulse

    tau = 5 us + 17.5 us * (CX - CR) / 0.29 pF

by charge balance on an integrating capacitor CI: a servoed triangle drives the sensor, a
commutator demodulates the sensor current at the low-impedance inputs of a fully differential
current amplifier, and a feedback current IM, steered by the clock and by the output itself,
balances it. The pulse width rests on a capacitance ratio (sensor to an on-chip MIM), current
ratios and the clock period; the reference current, the comparator's delay and its thresholds
cancel. A 5-bit pin trim moves the pedestal (1.5 % FS a code), a 4-bit pin trim the gain, and a
self-test sequencer (SystemVerilog) swaps the sensor for an on-chip 0.1 pF pair and counts the
pulse width in test-clock ticks. The limit on power is 60 uW.

Everything is hand-written SPICE on the kit's devices, one block a file in `spice/`; the
interfaces are in `docs/blocks.md`, the design failures met in `docs/failures.md`, the review of
the plan in `docs/review.md` and `doc/design_review.rst`.

```
             CK --+-------------------+----------------------------------------+
                  |                   |                                        |
  +------+ Iref  +v---------+ VS    +-v-----+ INX  +-----+  +-------+  outp  +-v--------+
  | bias |------>| ramp     |------>| stmux |----->| MODn|->| ca    |==CI====| comp     |
  | beta |       | Cramp,   | VT    | MIM   | INR  |     |  | gain  |  outn  | + glue   |--> OUT
  | mult |       | servo,   |------>| pair  |----->|     |->| 1/2   |<-cmfb->| (AND /CK)|
  +------+       | buffer   |       +---^---+      +-----+  +--^----+        +----+-----+
                 +----+-----+           | TEST                 | dI, IM, Iped      | OUT
                      | Iramp (servoed) |                      | steered by CK/OUT |
                      +--> mdac (GT[3:0]) --> IM, IM-unit --> pdac (OT[4:0]) --> Iped
  capwidth_seq (SystemVerilog, TCK 4 MHz): START -> TEST, counts OUT in TCK ticks over 8 periods -> SDO
```

## Results

<!-- results: begin -->
(not yet generated)
<!-- results: end -->

## Commands

    make test     # what CI runs: the measurement and logic tests, signoff run on every
                  # configuration in signoff/, then the open items of signoff/pending
    make demo     # the whole circuit at typical over the sensor's pressure range

`make own` runs the own benches beside the rows (input resistance and buffer lag, leakage, servo
settling, trim steps, recovery from clipping); their first results are in `docs/own-runs.md`.
`tclsh tools/results.tcl` rewrites the table above from the last `signoff run`.

## Required tools

- `signoff`, the project's sign-off command (`signoff help`), installed on the machine. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
  failed is on the list of open items, signoff/pending.
- ngspice 45 with d_cosim, Icarus Verilog 13, Tcl 8.6 with tcllib, and the SKY130 kit under
  `$PDK_ROOT` (sky130A).
