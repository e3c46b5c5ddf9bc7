# capwidth datasheet (revision 3, preliminary)

capwidth is a capacitance-to-pulse-width readout for a differential MEMS pressure sensor, on
SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Once per period of a 20 kHz clock it gives one
pulse on OUT whose width is set by charge balance on an integrating capacitor CI. The whole circuit
runs as transistors at the three corners of the specification. The integrating core ca_core is
drawn, and every whole-circuit figure below simulates it as extracted from its layout (capacitance
only), with every other block as its schematic. The real-number model (section 3), the logic
benches and the routed sequencer (section 8) are rows of the CI run whose table is in section 3,
and the rows and goals still open are listed in section 9.

## 1. Function

OUT goes high at each fall of CK and stays high for

    tau = 5 us + 17.5 us * (CX - CR) / 0.29 pF        (FS = 17.5 us, 1 % FS = 175 ns)

CX is the sensor's pressure capacitor and CR = 0.19 pF its dummy. Both share the drive node VS, on
which the IP places a servoed triangle of 0.6 V. Each sensor terminal has its own regulated
common-gate input, and a commutator at the inputs' drains demodulates the sensor current into a
fully differential current amplifier of gain 1/2. A feedback current IM, steered by CK and by OUT,
balances it on CI, so that

    IM tau = dC dVs + Iped T/4,    dVs = Iramp (T/2) / Cramp',    IM = Iramp / 10

and tau = dC k T / (2 Cramp') + 0.1 T. The reference current, the comparator's delay and
thresholds and the ramp's swing cancel. The gain rests on the sensor against the ramp's MIM
capacitor together with the buffer's input capacitance (Cramp' = 4.14 pF at tt), so the span moves
with the MIM corner. The pedestal comes from the offset DAC on the gain DAC's unit line, so the gain
trim leaves it in place.

Figure 1 shows the settled width at five values of dC at each corner, with the pressure scale of
the clamped-plate sensor model (CX = CR artanh(sqrt(u))/sqrt(u), u = p / 1.6444 atm) on the top
axis.

![Pulse width against dC and pressure](transfer.png)

Figure 1. Pulse width against dC and pressure. CI run of d5f7719, nl bench, corners tt, slow and
fast, typical trim codes, ca_core extracted (capacitance only) and the other blocks schematic.

The typical figures of that run are given in the table below.

| corner | process, VDD, temperature | pedestal (us) | span (us) | width at FS (us) |
|---|---|---|---|---|
| tt   | tt, 1.80 V, 27 C                     | 4.711 | 17.404 | 22.116 |
| slow | ss, 1.62 V, -40 C, res and cap high  | 4.862 | 15.439 | 20.302 |
| fast | ff, 1.98 V, 85 C, res and cap low    | 4.960 | 19.641 | 24.601 |

## 2. Pins

The pins of the analog top level capwidth are listed in the table below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CK | in | 20 kHz clock, 50 % duty. CK = 1 is phase A, and a pulse can start only at the fall |
| TEST | in | 1 swaps the sensor for the on-chip MIM pair (CXT = 0.29 pF, CRT = 0.19 pF), taken at a CK rise |
| OT4..OT0 | in | offset trim, offset binary, code 16 nominal (section 5) |
| GT3..GT0 | in | gain trim, offset binary, code 8 nominal (section 5) |
| VS | out | drive of the sensor's common node, a servoed 0.6 V triangle |
| INX, INR | in | the sensor's CX and CR terminals, low-impedance current inputs held near 0.5 V |
| OUT | out | the pulse, CMOS, verified with 100 fF of load |

The self-test sequencer capwidth_seq (SystemVerilog) is a separate block whose pins are listed in
the table below.

| pin | direction | function |
|---|---|---|
| TCK | in | 4 MHz test clock, synchronous to CK (CK edges on TCK rising edges) |
| RST_N | in | asynchronous reset, active low |
| START | in | a rising edge starts one self-test |
| CK | in | the IP's clock |
| PWM | in | OUT of the IP |
| TEST | out | to the IP's TEST pin |
| SDO | out | start bit and 12-bit count, MSB first |
| DONE | out | high when the frame has been sent, until the next START |

## 3. Characteristics

<!-- results: begin -->
The table below was made by tools/results.tcl from `make test` of d81b251 (2026-12-24 08:53 UTC).
It gives every row of both configurations with its limit, the worst value over the corners and
mismatch samples, where that value occurred, and the netlist that the bench simulated (ca_core
extracted from its layout, capacitance only, with every other block schematic, or schematic
throughout). Verdicts: ca_core SIGNOFF PASS, capwidth SIGNOFF OPEN.

| configuration | row | limit | worst | unit | corner | netlist | status |
|---|---|---|---|---|---|---|---|
| ca_core | core_offset | at least -20, at most 20 | -1.22523 | % FS | slow sample 35 | ca_core extracted | met |
| capwidth | nonlinearity | at most 1 | 0.492442 | % FS | fast | ca_core extracted | met |
| capwidth | offset | at least -20, at most 20 | -12.0965 | % FS | slow sample 19 | ca_core extracted | met |
| capwidth | temperature | at most 1.5 | 1.24987 | % FS | fast | ca_core extracted | met |
| capwidth | supply | at most 0.5 | 0.186009 | % FS | slow | ca_core extracted | met |
| capwidth | jitter | at most 0.5 | 0.4809881 | % FS | fast | ca_core extracted | met |
| capwidth | power | at most 60 | 17.0058 | uW | tt | ca_core extracted | met |
| capwidth | selftest | at least 339, at most 367 | 344 | TCK ticks | tt | ca_core extracted | met |
| capwidth | model | at most 0.5 | 0.2052 | % FS | tt | ca_core extracted | met |
| capwidth | pedestal_typical | at least 4.65, at most 5.35 | 4.7112 | us | tt | ca_core extracted | met |
| capwidth | span_typical | at least 17.15, at most 17.85 | 17.4045 | us | tt | ca_core extracted | met |
| capwidth | pedestal | at least 4.3, at most 5.7 | 4.7112 | us | tt | ca_core extracted | met |
| capwidth | span | at least 15.3, at most 20 | 15.4392 | us | slow | ca_core extracted | met |
| capwidth | cmfb_stability | at least 60 | 50.7643 | deg | fast | schematic | open item |
| capwidth | buffer_stability | at least 60 | 88.3801 | deg | fast | schematic | met |
| capwidth | input_stability | at least 60 | 77.3502 | deg | fast | schematic | met |
| capwidth | startup | at most 50 | 10.45 | us | slow | schematic | met |
| capwidth | logic_bench | at most 0 | 0 |  | tt | schematic | met |
| capwidth | logic_checks | at least 10 | 21 |  | tt | schematic | met |
| capwidth | reset_x | at most 0 | 0 |  | tt | schematic | met |
| capwidth | reset_cycles | at least 16 | 4000 |  | tt | schematic | met |
| capwidth | route_violations | at most 0 | 0 |  | tt | schematic | met |
| capwidth | setup_slow | at least 0 | 59.3467 | ns | tt | schematic | met |
| capwidth | setup_fast | at least 0 | 60.825 | ns | tt | schematic | met |
| capwidth | hold_slow | at least 0 | 0.7745 | ns | tt | schematic | met |
| capwidth | hold_fast | at least 0 | 0.0895 | ns | tt | schematic | met |
| capwidth | offset_drift | at least -1.5, at most 1.5 | 0.2763122 | % FS | slow sample 2 | ca_core extracted | met |
| capwidth | narrow_clean | at least 1 | 1 |  | tt | ca_core extracted | met |
| capwidth | temperature_stretch | at most 0.5 | 1.24987 | % FS | fast | ca_core extracted | stretch row, missed |
| capwidth | nonlinearity_stretch | at most 0.3 | 0.492442 | % FS | fast | ca_core extracted | stretch row, missed |
<!-- results: end -->

The rows mean the following. The offset rows give the width at CX = CR before trim, less 5 us, over
40 fixed-seed mismatch samples at slow (core_offset with ca_core alone, offset with the ramp, bias
and DACs around it, 5 pF on each pin). offset_drift is the change of that offset from 27 C to -40
or 85 C in each seed, trimmed at 27 C. The jitter row is an estimate from .noise in the three
static steering states with 1 pF on each pin, because ngspice has no periodic noise analysis and
its devices are silent in transient. narrow_clean asks for one whole pulse in each of the last four
periods at OT = 0, GT = 8 and dC = 0, with EQ low. The stability rows open each loop with a
Middlebrook probe, and startup times the bias cell after VDD rises from 0 V in 10 us. Every
whole-circuit figure is taken from settled pulses only: the mean of the last two pulses must lie
within 10 ns of the mean of the two before.

Figures 2 to 4 show the curves behind the nonlinearity, temperature and supply rows.

![Nonlinearity residual](nonlinearity.png)

Figure 2. Settled width less the end-point line through dC = 0 and 0.29 pF. CI run of d5f7719, nl
bench, tt, slow and fast, ca_core extracted, other blocks schematic.

![Drift over temperature](temperature.png)

Figure 3. Width change at dC = 0.15 pF against 27 C, typical trim codes, each corner's own process
and supply. CI run of d5f7719, temp bench at -40, -10, 27, 55 and 85 C, ca_core extracted, other
blocks schematic.

![Supply](supply.png)

Figure 4. Width change from 1.62 to 1.98 V at dC = 0 and 0.29 pF, each corner's own process and
temperature. CI run of d5f7719, supply bench, ca_core extracted, other blocks schematic.

The supply current is 9.45 uA at tt (17.0 uW at 1.8 V, averaged over whole periods at
dC = 0.145 pF).

The real-number model capwidth_model (SystemVerilog, run in Icarus) follows the loop of section 1
period by period. It integrates the phase currents on CI, switches the comparator at its thresholds
after its delays, and contains the ramp's servo and the clip detector with its equalising pulse.
The current amplifier's residue enters as a charge a period, quadratic in dC through its values at
dC = 0, FS/2 and FS. The parameters are measured by block testbenches at each corner (`make
model_params`) and committed beside the model, except the servo's gain, which keeps the value that
the servo bench measured at slow. The model row checks the model against the whole circuit at
dC = 0.15 pF and typical codes, where |w_model - w_transistors| must be within 0.5 % FS.
The model bench of the CI run of d81b251, with ca_core extracted and the other blocks schematic,
gave the figures in the table below.

| corner | w_model (us), model | w_transistors (us), ca_core extracted | difference (% FS) |
|---|---|---|---|
| tt   | 13.659 | 13.695 | 0.205 |
| slow | 12.827 | 12.846 | 0.109 |
| fast | 15.016 | 15.050 | 0.194 |

The model is 19 to 36 ns short of the transistors at every corner. Figures 4a and 4b show the model
over the sensor's pressure range, at typical codes and at the ends of each trim.

![Model: pulse width against pressure](model_transfer.png)

Figure 4a. Settled width against pressure at typical codes (OT = 16, GT = 8), with dC on the top
axis. make sweep on commit 678fd9b, the real-number model with the block benches' parameters at tt,
slow and fast (model, not transistors).

![Model: pulse width at the trim ends](model_trim.png)

Figure 4b. Settled width against pressure at OT = 0 and 31 (GT = 8) and at GT = 0 and 15
(OT = 16). A cross marks an over-range point, drawn at the clip. Same run as figure 4a.

The sweep runs from 0 to 1.6 atm in steps of 0.05 atm, and 1.6 atm gives dC = 0.290 pF, the full
scale. Each point ran until its width changed by less than 1 ns over two periods. Every point
settled except three over-range points, all at 1.6 atm: OT = 31 at tt and at fast, and GT = 0 at
fast. There the pulse reaches the CK rise, the clip detector fires EQ and the loop cycles (17.1,
23.3 and 25.0 us at tt with OT = 31), so these points have no width. The table that `make sweep`
writes lists them as over-range. The whole circuit was not run at these points.

The residue term is measured at typical codes only. The residue depends on where IM sits before the
CK rise, which moves with the trim codes, so the curves at the trim ends carry an error in that term
that the model row, taken at typical codes, does not bound.

## 4. Timing

### 4.1 OUT

OUT is the comparator's output gated by the inverse of CK, so a pulse starts at a CK fall and ends
at the latest at the next CK rise. The OUT timing recorded in the CI run of d5f7719 is given in the
table below.

| parameter | tt | slow | fast | unit | from |
|---|---|---|---|---|---|
| OUT rise after the start of the CK fall (1 kOhm, 5 ns edge) | 3.3 | 4.1 | 3.2 | ns | nl bench, every pulse |
| width at CX = CR, typical codes | 4.711 | 4.862 | 4.960 | us | nl bench |
| width at dC = 0.29 pF, typical codes | 22.116 | 20.302 | 24.601 | us | nl bench |
| narrowest settled width (OT = 0, GT = 8, dC = 0) | 0.530 | 0.560 | 0.717 | us | narrow bench |
| clip (CK rise) | 25.0 | 25.0 | 25.0 | us | by design |
| comparator delay at the phase-A slope | 120 to 123 | 106 to 116 | 132 to 144 | ns | comp bench, 2026-12-23, schematic |

The dC at which the pulse reaches the clip follows from the nl line of each corner: about 0.338 pF
at tt, 0.378 pF at slow and 0.296 pF at fast, where the full-scale pulse ends 0.40 us before the CK
rise. Below about -0.078 pF (tt) the pulse vanishes. These limits are extrapolated and were not run
as cases.

At slow the narrowest pulses of the CI run alternate between about 0.58 and 0.54 us, and every
other one starts 24 to 49 ns after the CK fall instead of 4 ns, because vd reaches the comparator's
upper threshold only after the fall. The row's settling rule still holds there, on the mean of two
periods. The make range runs show the same alternation at GT = 0 and 15 (section 9).

### 4.2 Self-test frame

A rising edge on START arms the sequencer. After the next CK rise it raises TEST, and the IP takes
TEST at the CK rise after that, so the on-chip pair drives the inputs for 7 of the 8 settling
periods and for the whole counting window. The sequencer waits 8 CK periods for the loop to settle,
then counts TCK falling edges with OUT high over the next 8 periods, drops TEST, and shifts a start
bit and the 12-bit count MSB first on SDO, one bit a TCK falling edge. DONE rises after the last bit
and stays high until the next START. Every flop runs on the TCK falling edge, and CK, PWM and START
pass two-flop synchronisers, so each pulse rounds to +-0.5 tick. The frame's events are given in the
table below.

| event | time | notes |
|---|---|---|
| TEST rises | 2.5 TCK (625 ns) after the first CK rise after START | the IP's drive follows at the next CK rise |
| settling | 8 CK periods (400 us) | counter idle |
| counting window | 8 CK periods (400 us) | count = 8 tau 4 MHz, 353.1 nominal |
| TEST falls | 16 CK periods after it rose | |
| SDO | start bit (1), then bits 11 to 0 | one a TCK, read on TCK rising edges |
| DONE | 14 TCK after TEST falls | 854.1 us after t = 0 with START at 10 us (selftest bench) |

The counter saturates at 0xFFF, which 8 periods can never reach (at most 1600 ticks), so 0xFFF
only flags a timeout. A test ends with the flag code after 512 TCK (128 us) without a CK edge, or at
the 32nd CK rise after TEST rose, and DONE still rises. A missing pulse gives a count of 0 and OUT
stuck high gives 1600. The sequencer bench (make seq) checks these cases on an ideal PWM. The
selftest bench of the CI run read 344, 352 and 352 ticks at tt, slow and fast, with ca_core
extracted and the sequencer through d_cosim.

## 5. Trims

Both trims are static pins in offset binary. Their ranges are given in the table below.

| trim | bits | nominal | step | range |
|---|---|---|---|---|
| OT (offset) | 5 | 16 | +1.5 % FS (262.5 ns) a code | code 0: -24 % FS, code 31: +22.5 % FS |
| GT (gain) | 4 | 8 | span S8 (1 - 0.015 (GT - 8)) | code 0: +11.9 %, code 15: -10.4 % of the span |

Figure 5 shows the steps measured on mdac and pdac alone, with the summing nodes held at 0.5 V.
The span steps grow from 1.33 % (0 to 1) to 1.63 % (14 to 15), and the pedestal steps are 1.47 to
1.57 % FS over the corners.

![Trim steps](trim.png)

Figure 5. Span change against GT = 8 (from IM(8)/IM(GT)) and pedestal change against OT = 16 (from
12.5 us Iped/IM), at the codes that the bench prints. trim bench run at tt, slow and fast on
9bf6f44, whose mdac and pdac are those of d5f7719, schematic.

The gain trim spans a ratio of 1.250 between its ends, while the span of the CI run moves by a
ratio of 1.272 between slow and fast, so no centre code covers both corners. The code that brings a
nominal part's span nearest 17.5 us at each corner is given in the table below, from the spans of
the CI run of d5f7719 and the IM steps of the trim bench at the same corner.

| corner | span at GT = 8 (us) | best GT | span at best GT (us) | residue (%) |
|---|---|---|---|---|
| tt   | 17.404 | 8  | 17.404 | -0.55 |
| slow | 15.439 | 0  | 17.279 | -1.26 |
| fast | 19.641 | 15 | 17.593 | +0.53 |

At slow the residue is larger than half a step (0.75 %). The share of mismatch samples left more
than one step from 17.5 us has not been run.

## 6. Modes and recovery

In normal operation TEST is low and the trims are static. The behaviour outside it is summarised in
the table below, with the periods to settle as recorded in the own-runs record ("Own runs beside
the rows").

| mode | behaviour | periods to settle | record |
|---|---|---|---|
| power-up | bias within 2 % 10.2 to 10.5 us after VDD starts its 10 us rise | | CI run of d5f7719, startup bench, schematic |
| power-up | ramp servo's swing within 1 % | 6 (tt), 11 (slow), 7 (fast) | servo bench from VDD at 0 V, schematic ("Centred pedestal and two fixed pdac units") |
| power-up | whole loop from 0 V | not run | |
| pressure step 0.4 to 1.2 atm and back | within 1 % FS | 4 (rise), 5 (fall) | step bench at tt on 71f0c40, ca_core extracted ("Range, pins and step on 71f0c40") |
| trim change | | not run | |
| over-range (dC = 0.405 pF) or an open CX pin, then back | the pulse clips at T/2 or 0, EQ equalises CI at the next CK rise | within 1.0 % FS after 3 | windup bench at tt, 2026-12-23, sampled flags ("R9: the clip detector") |
| CK stopped low for 4 periods | first phase B has no pulse, EQ fires at the next CK rise | 2.0 us off after 3 | same windup run, a miss |
| self-test | TEST swaps the drive to the on-chip pair at a CK rise | 7 on the pair before the counting window | selftest bench, CI run of d5f7719 |

Over range, the loop cycles between the clip and shorter pulses while EQ fires (24.69, 25.00 and
18.19 us at tt for OT = 31, GT = 0 and dC = 0.29 pF). Inside the range the clip detector stayed
silent in every case of the range and pin runs on 71f0c40. After a stopped CK the widths overshoot
while the ramp's servo recovers, and a CK-low timeout is not built. The windup runs were made on the
circuit of 2026-12-23 and have not been repeated since.

## 7. Application circuit

The sensor connects with CX between VS and INX and CR between VS and INR. INX and INR are held near
0.5 V by their regulated inputs, and the pins never switch. The benches load VS and each input pin
with 1 pF to ground. Up to 5 pF on each pin keeps one clean pulse a period in every case run, but
unequal pin loads move the width: 5 pF on one pin and none on the other moves the full-scale width
by up to 1.24 % FS and the pedestal by up to 0.58 % FS (make pins, tt, slow and fast, on 71f0c40),
against a goal of 0.5 % FS. With 5 pF on each pin the jitter estimate rises to 0.56 to 0.73 % FS.
The board should keep both pins short and equal.

CK must be a 50 % duty 20 kHz clock, since the pedestal and span rest on its period and phase A
lasts T/2. The benches drive CK through 1 kOhm with 5 ns edges. TCK is needed only for the self-test
and must be synchronous to CK, with CK edges on TCK rising edges (the selftest bench drives both
the same way). The trim pins are static levels and may be tied through 1 kOhm.

The benches supply VDD from a source without series impedance, so no decoupling capacitor has been
sized by simulation. The average supply current is 9.45 uA at tt. OUT is verified with 100 fF of
load only, and a larger load needs a buffer.

## 8. Layout

The integrating core ca_core (ca with its two inputs, cmfb and the split CI) is drawn by a Magic
script from its netlist and measures 618.1 x 642.4 um (3.97e5 um2). DRC, LVS and extraction pass in
the CI run of d81b251 (ca_core SIGNOFF PASS).

![ca_core layout](layout_ca_core.png)

Figure 6. ca_core as drawn for d5f7719 (the layout script has changed only in comments since the
picture). Drawn from the GDS by the layout picture script, as described in the layout record
("ca_core layout").

The self-test sequencer capwidth_seq, with the reset synchroniser in its RTL, is placed and routed
by the stock OpenROAD flow on the sky130hd standard cells (figure 7).

![capwidth_seq routed](flow_capwidth_seq.png)

Figure 7. capwidth_seq as routed, metal layers, nwell and outline of the final GDS drawn by KLayout.
flow bench of the CI run of d81b251 (stock OpenROAD flow, sky130hd, as `make flow` runs it), routed
layout without extraction.

The flow times the block at two corners, slow (ss_n40C_1v60) and fast (ff_n40C_1v95), with TCK at
250 ns, a derate of 5 % early and late, and a quarter period of external delay on every input and
output. The figures of the same run are given in the table below.

| figure | value |
|---|---|
| die | 98.2 x 98.2 um, core 8848 um2 |
| standard cells without fill | 454 (66 flops), 4203 um2 |
| routing violations after detailed routing | 0 |
| antenna nets | 0 |
| setup slack, slow / fast | 59.35 / 60.83 ns |
| hold slack, slow / fast | 0.77 / 0.09 ns |

At both corners the worst setup path runs from the DONE flop to its output port, and at fast the
worst hold path is a watchdog counter flop's own feedback. No DRC with the kit's rule deck and no
LVS have been run on the routed block.

## 9. Open items

The project's list of open items is signoff/pending, and `make test` prints it. In the CI run of
d81b251 the one open row was cmfb_stability (50.8 deg at fast against 60), and all four planted
faults were caught. The own runs add the following misses: input settling with 5 pF on a pin
(10.25 us at slow against 10 us), the jitter with 5 pF pins, the pin capacitance above, the
phase-B slope against the clean-pulse budget, recovery after a CK stop, the ramp's foot on one
mismatch seed at slow, the narrowest widths at slow, an unexplained width event in the step run,
the jitter aim of 0.4 % FS, the period-to-period scatter of the pedestal at fast, and the CI time
(58.6 minutes and 354 CPU-minutes against 30 minutes and 150 CPU-minutes). The stretch rows for
temperature (0.5 % FS) and nonlinearity (0.3 % FS) are missed at fast.

## 10. Curves and their generator

Figures 1 to 5, 4a and 4b are drawn by tools/plots.tcl, which reads recorded run folders, writes
the plotted data under build/plots/ and calls gnuplot. They were made with

    tclsh tools/plots.tcl -spec SPEC -commit d5f7719 -trim TRIM -trimcommit 9bf6f44 \
        -sweep build/sweep -sweepcommit 678fd9b

where SPEC is the spec folder of the CI run of d5f7719 (build/signoff/capwidth/spec after its `make
test`), TRIM the trim folder of `signoff sim signoff/capwidth.toml trim --corner tt,slow,fast`,
and build/sweep the output of `make sweep`.
In place of a waveform the script also reads its list of pulses as `tclsh tools/pwmeas.tcl widths`
prints it, so the curves can be drawn again from those lists once the waveforms are gone. A missing
file or a run that has not settled stops it with an error. The characteristics table of section 3 is
written by tools/results.tcl together with the README's results table.
