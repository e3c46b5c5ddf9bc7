# capwidth datasheet (revision 2, preliminary)

Capacitance-to-pulse-width readout for a differential MEMS pressure sensor, SKY130, 1.8 V.
Status: the whole circuit runs as transistors at the three corners of the specification. The
integrating core ca_core is drawn and simulated as extracted (capacitance only) in every
whole-circuit row; the other blocks are hand-written SPICE with junction areas and estimated wire
loads. Several rows are still unmet (signoff/pending). Every figure below names the run that made
it.

## Function

Once per period T of the clock CK (20 kHz) the IP gives one pulse on OUT, starting at the CK fall:

    tau = 5 us + 17.5 us * (CX - CR) / 0.29 pF        (FS = 17.5 us, 1 % FS = 175 ns)

CX is the sensor's pressure capacitor and CR = 0.19 pF its dummy; both share the drive node VS. The
sensor spans 0.19 to 0.48 pF over 0 to 1.6 atm.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CK | in | 20 kHz clock, 50 % duty |
| TEST | in | 1: the sensor is swapped for the on-chip 0.1 pF MIM pair (taken at a CK rise) |
| OT4..OT0 | in | pedestal trim, offset binary, code 16 nominal, 1.5 % FS a code |
| GT3..GT0 | in | gain trim, offset binary, code 8 nominal, span -1.5 % a code (code 0: +11.9 %, code 15: -10.4 %) |
| VS | out | drive of the sensor's common node (a 0.6 V triangle, servoed) |
| INX, INR | in | the sensor's CX and CR terminals (low-impedance current inputs) |
| OUT | out | the pulse, CMOS, for 100 fF of pin load |

The self-test sequencer capwidth_seq (rtl/capwidth_seq.sv; TCK 4 MHz, RST_N, START, CK, PWM, TEST,
SDO, DONE) counts the pulse width in TCK ticks over 8 periods after 8 periods of settling and shifts
a start bit and 12 bits out on SDO; a missing pulse or clock gives the flag code 0xFFF.

## Characteristics

The table of every row of the specification, with its limit, worst value and corner, is the README's
results table, made by tools/results.tcl from `signoff run signoff/capwidth.toml` (schematic).
Block figures from the own runs are in doc/own-runs.md.

## Design notes

- Charge balance: IM tau = dC dVs + Iped T/4 with IM = Iramp / 10, dVs = Iramp (T/2) / Cramp', so
  tau = dC k T / (2 Cramp') + 0.1 T. The reference current, the comparator's delay and thresholds
  and the ramp's swing cancel; the gain rests on the sensor against the ramp's MIM plus the
  buffer's input capacitance (Cramp' = 4.14 pF at tt).
- The ramp's swing is held at 0.6 V by a once-a-period servo on a replica of the ramp.
- The pedestal comes from pdac on the gain DAC's unit gate line, so the gain trim leaves it.
- Supply power at typical: the power row of the README's results table.
