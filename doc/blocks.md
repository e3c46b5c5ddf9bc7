# capwidth: block interfaces

## 1. Overview

capwidth is built from hand-written SPICE subcircuits, one cell a file. This page fixes their
ports, directions, levels and signs, so that blocks designed apart fit together, and gives the
reasons behind each block's structure. The equations are those of the architecture, sections
"Principle: charge balance on CI" and "Blocks and ports". A departure from the architecture is
named here and in Design failures.

## 2. Numbers

The design values shared by the blocks are listed below.

| quantity | value | from |
|---|---|---|
| T (CK period) | 50 us, CK = 1 for the first 25 us (phase A) | 20 kHz clock |
| FS | 17.5 us added at dC = 0.29 pF; pedestal 5 us | specification |
| k | 10: IM = Iramp / 10 at GT = 8 | plan |
| Cramp | 4.14 pF MIM (0.414 pF * k) | tau = dC k T / (2 Cramp) + 0.1 T |
| dVs (ramp swing) | 0.6 V, servoed | plan, R5 |
| Iramp | Cramp dVs / (T/2) = 99 nA at 0.6 V | |
| IM | 9.9 nA at GT = 8 | |
| Iped | 0.378 IM = 3.7 nA at OT = 16; 0.021 IM a code | the plan's 0.4 IM less about one unit (section 7.8) |
| dI | Iramp / 4 = 25 nA (needs dI > IM + Isig,max = 18 nA) | |
| Isig | dC |dVS/dt| = 7.0 nA at full scale | |
| CI | 0.1 pF split MIM across OUTP/OUTN plus cmfb's 1.8 pF from each output to VSS: about 0.9 to 1.2 pF effective (settled CK-rise levels and the phase-B slope at tt) | ca revision 2 |

## 3. Supplies and levels

VDD is 1.62 to 1.98 V and VSS is 0. Digital signals swing rail to rail. Analog PMOS are
`sky130_fd_pr__pfet_01v8_lvt`, because the standard `pfet_01v8` needs a |Vgs| of 0.97 V at
100 nA (W/L 4/2, 27 C) and 1.11 V at ss -40 C, which is too much at 1.62 V. `nfet_01v8_lvt` has
no model under 0.42 um width.

## 4. Bias currents

The bias block sources each bias current from a cascoded PMOS output into a port of the user
block, which receives it in an NMOS diode (or whatever it needs) to VSS. Each current is 100 nA
nominal and PTAT-like. No block may depend on its absolute value for the pulse width, because the
reference current cancels. The ports are IB_RAMP, IB_BUF, IB_CA, IB_CMFB and IB_CMP.

## 5. Steered currents and signs

All three steered currents are sinks: each port is the drain of an NMOS current source in ramp,
mdac or pdac. Each sensor pin has its own regulated input, and MODn sits at the two common-gate
drains, so the pins never switch. IDI and IPED are sunk from the sources of the PMOS output
cascodes, past the mirrors, so they reach CI without the mirrors' lag. A current sunk on the side
that feeds OUTN makes vd rise. IM joins the mirror diode DP or DN through a cascode that holds the
IM port at 0.40 to 0.56 V. vd = v(OUTP) - v(OUTN).

The signs are as follows:

- MODn: CK = 1 sends input X's drain current to DP and input R's to DN, and CK = 0 the reverse.
  The sensor current then always makes vd rise for dC > 0 (VS rises in CK = 1 and falls in
  CK = 0).
- IDI (dI) makes vd rise while CK = 1 and fall while CK = 0.
- IM makes vd fall while SIM = 1 (SIM = CK or OUT) and rise while SIM = 0.
- IPED makes vd rise while CK = 1. While CK = 0 it goes to a replica dump node.
- A current steered wholly to one side gives I/2 on CI (mirror ratio 1, output sinks shared).

The CI current in each phase is given below.

| phase | condition | CI current | vd |
|---|---|---|---|
| A | CK = 1 | 1/2 (Isig + dI - IM + Iped) | rises through VH, OUT held low |
| B | CK = 0, OUT = 1 | 1/2 (Isig - dI - IM) | falls to VL, the comparator drops and OUT ends |
| C | CK = 0, OUT = 0 | 1/2 (Isig - dI + IM) | keeps falling |

The balance is IM tau = dC dVs + Iped T / 4.

## 6. Cells and ports

The cells and their ports, in port order, are listed below.

| cell | ports | notes |
|---|---|---|
| bias | VDD VSS IB_RAMP IB_BUF IB_CA IB_CMFB IB_CMP | beta multiplier and start-up; sourced 100 nA outputs, each flat from 0.3 to 0.8 V at the port |
| rbuf | VDD VSS INP INN OUT IB | the ramp's buffer OTA; the unity-gain wire is in ramp, so the buffer bench can open it |
| ramp | VDD VSS CK CKB IB_RAMP IB_BUF VTOP IRM IDI VS_INT | Cramp, clamp at the top level VTOP (exported, 1.08 to 1.20 V), servoed fall current Iramp, rbuf inside; IRM sources Iramp x 1 into mdac (port 0.4 to 0.8 V); IDI sinks Iramp / 4 (port 0.4 to 0.7 V) |
| stmux | VDD VSS TEST CK VS_INT VTOP VS VT INX INR | CRT = 0.19 pF on INR, CXT = 0.29 pF on INX, top plates on INX/INR, bottom plates on VT; TEST taken at a CK rise; TEST = 0: VS = VS_INT, VT = VTOP; TEST = 1: VT = VS_INT, VS = VTOP |
| ca_in | VDD VSS S D GO GI VBS VBR VBP | one regulated common-gate input; S is the sensor pin, D the drain to MODn, GO the booster output and GI the common-gate gate (ca joins GO and GI, and the input bench opens that wire) |
| ca | VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN | MODn, regulated common-gate inputs, steering, output mirrors, equalising switch across OUTP/OUTN while EQ = 1 |
| cmfb | VDD VSS OUTP OUTN IB_CMFB VCMFB | gate sensing, reference made inside from its bias; a common-mode rise raises VCMFB |
| ca_core | VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN | ca + cmfb + CI (split MIM); the drawn level |
| comp | VDD VSS INP INN IB Q | hysteresis about 2 mV (1.4 to 2.9 mV over the corners), Q = 1 when INP - INN > VH |
| glue | VDD VSS CK Q TEST OUT SIM SIMB CKB TESTB EQ EQB | OUT = Q and /CK; SIM = CK or OUT; clip detector drives EQ |
| mdac | VDD VSS IRM GT0 GT1 GT2 GT3 IM IMU | IRM: Iramp sourced into the mdac's NMOS diode array (near 0.45 V); IM sink (0.35 to 0.7 V); IMU: the mirror's gate line, the IM unit for pdac |
| pdac | VDD VSS IMU OT0 OT1 OT2 OT3 OT4 IPED | NMOS units on the IMU gate line; IPED sink (0.35 to 0.7 V), 0.021 IM a code plus 2 fixed units |
| capwidth | VDD VSS CK TEST OT0 OT1 OT2 OT3 OT4 GT0 GT1 GT2 GT3 VS INX INR OUT | the top; VS drives the sensor's common node, INX and INR are its CX and CR terminals |

Trim codes are static pins, offset binary, with bit 0 the least significant. OT trims the
pedestal (code 16 nominal, 1.5 % FS a code) and GT the gain (code 8 nominal, span -1.5 % a code).
The top level adds the estimated capacitance of the long nets between blocks (about 0.1 fF/um of
metal 2/3 over a 150 um block pitch).

## 7. Block design

### 7.1 bias

The reference is a beta multiplier in weak inversion. MN1 (one unit) and MN2 (eight units,
K = 8) share their gate, and R1 in MN2's source sets Iref = n Vt ln(K) / R1, about 100 nA at tt.
The PMOS mirror MP1/MP2 is 1:1 and long, so its VDS difference costs little. The reference is not
trimmed, because it cancels in the pulse width. For start-up, node SU is pulled up by a long,
always-on PMOS and pulled down by a copy of the core's NMOS current. With the core off, SU is high
and MST pulls the PMOS gate line low, which starts the loop. With the core on, MSD wins and MST
is off. The block starts from VDD = 0 V at every corner and draws under 3 uA in all.

### 7.2 ramp and rbuf

Cramp is ten 0.398 pF MIM units, 4.14 pF with rbuf's input (Cramp'). While CK = 1, a charge
current of 2.5 Iramp + IB/4 flows into VR while Iramp is always drawn out, so VR rises at about
1.5 Iramp to a clamp near VTOP. While CK = 0, the charge current is steered to VSS and VR falls at
Iramp for the whole half period, so dVs = Iramp (T/2) / Cramp'. The gain rests on Cramp', so the
MIM is sized for it.

A servo sets Iramp so that dVs = 0.6 V at every corner. A replica (one Cramp unit, Crep) is
discharged in CK = 0 by Iramp / 4 from the top level and crosses VLO = VTOP - dV after
tx = dV Crep' / (Iramp / 4). dV is the Vgs of a long NMOS diode (MZ, 0.42/20) near its
zero-temperature-coefficient density, 0.72 to 0.75 V over tt, ss -40 C and ff 85 C. A charge pump
on CH1 pulls down by Idn = IB/16 while the replica is below VLO and up by Iup = IB/32 for the
whole half, so tx = T/4 less the comparator's delay (0.5 to 0.8 us). This gives
Iramp = 16 dV Crep' / T and dVs = 8 dV Crep' / Cramp', which rest on a MIM unit ratio, current
unit ratios and dV. IB and the MIM density cancel.

CH1 (0.25 pF) takes the pump's charge in CK = 0, and CH2 (1.1 pF) holds VH and is joined to CH1
in CK = 1 only, so Iramp is constant through CK = 0 and steps once a period. The transconductor
is a 2.4 x copy of a replica stack of two weak-inversion NMOS diodes at IB/2, so
Iramp = 1.2 IB exp(Vch / (2 n Vt)). The loop gain per period, Lp = Idn (T/4) / (2 n Vt (CH1 + CH2)),
does not depend on Iramp (0.4 at slow, about 0.9 at tt, 1.2 at fast). With Iramp near 0 the
replica stays above VLO and the pump only rises, and with Iramp large the pump only falls. The
discharge units stay saturated up to 3 x the settled Iramp, so the replica's crossing always
moves the right way.

The levels are VSS-referenced (PMOS source, VTOP, MZ, VLO, MA, VSS), so the window (about 0.55
to 1.15 V at tt) sits at least 0.4 V below VDD at 1.62 V and keeps rbuf's gain at the top. Both
clamps are PMOS followers whose drains are opened in CK = 0, so they draw nothing during the
fall. Switches that must not leak into a small current are standard-Vt devices. IRM and Cramp's
discharge are copies of one PMOS master line, with the same unit and cascode, and the NMOS
mirror has a cascoded diode, so IRM / I(discharge) is 1.00 at tt and slow. The ramp draws about
1.3 uA at tt plus rbuf.

rbuf is a single-stage OTA: an NMOS input pair with input cascodes whose gate follows the tail,
into a cascoded PMOS mirror. The load capacitance at OUT (the sensor node, the pins and stmux,
about 1.9 pF) is the compensation. A follower lag under 50 ns on the ramp needs a crossing near
3.2 MHz, so gm1 is 38 uS and each input device runs 1.5 uA in weak inversion. The input range is
about 0.6 V to VDD - 0.3 V at 1.62 V. The mirror's pole is far above 3 MHz, which gives over
60 deg of phase margin. The supply current is about 3.1 uA.

### 7.3 stmux

CXT (0.29 pF, top plate on INX) and CRT (0.19 pF, top plate on INR) share VT as their bottom
plate and differ by the self-test's 0.1 pF. TEST is taken by a flop at each CK rise, when the
ramp is at its low level, so the drive changes only there. With Q = 0, VS follows VS_INT and VT
is held at VTOP. With Q = 1, VT follows VS_INT and VS is held at VTOP. No switch is in the INX or
INR path. The follower gates stay under 3 kOhm over 0.6 to 1.65 V, which adds under 10 ns of lag
into the sensor and 1 pF of pin (limit 20 ns). The block draws no static current but the flop's
leakage.

### 7.4 ca, ca_in, cmfb and ca_core

Each sensor pin has its own regulated common-gate input (ca_in) and never switches. The bias sink
at S and the return source at D both sit before MODn, so only their difference (Is, about 55 nA)
reaches the mirrors, and their mismatch is commutated. MODn commutates the two common-gate drains
onto the mirror diodes DP and DN. The PMOS mirror units swap diode and output at each CK edge, and
the output sinks swap outputs, so their offset and flicker are chopped. The layout places each
matched group in common-centroid order.

cmfb senses the outputs with two NMOS pairs, OUTP and OUTN each against VREF, whose sensing
drains join at cmi and fold into the VCMFB diode. The sink gate line of ca (about 2 pF) is the
loop's second pole, so each output carries 1.8 pF to VSS to place the crossing near 20 to
35 kHz. Across the outputs these act as 0.9 pF, most of the integrating capacitance, and
ca_core's split MIM pair adds 0.1 pF. Phase B then falls about 20 mV/us near dC = 0.

### 7.5 comp and glue

The comparator is a preamplifier of gain about 5 ahead of a latch, which gives about 2 mV of
hysteresis at the input. The preamplifier's gain rests on a ratio, (1 + a) / (1 - a) with
a = W6/W3, and its output pole sets the noise bandwidth, so its loads are large. Most of the
delay is the latch's escape from its trip point, so the latch has small loads and the larger
current.

glue makes OUT = NOR(/Q, CK) in one gate, so OUT has no hazard at the CK edges. At each CK rise,
HB takes /Q, which is low when the pulse was clipped at T/2, and S tells whether the phase B just
ended had a pulse. While HB or S is low, EQ shorts CI for the one-shot P after that CK rise. P
ends about 8.5 us into phase A at tt (6.9 to 10.9 us over the corners), so the rest of phase A
brings vd near the level that a mid-range width needs at the CK fall. The first pulse after a
range fault then starts close to balance instead of about 6 us long.

### 7.6 mdac

The diode side holds (75 - GT) units of one size: 60 fixed units and binary sets of 1, 2, 4 and
8 units that stay in the diode while their GT bit is 0. The output holds 6.7 units, so
IM = Iramp 6.7 / (75 - GT) and the span is S8 (1 - 0.0149 (GT - 8)): +11.9 % at code 0, -10.4 %
at code 15 and 1.49 % a code. Every unit is a standard-Vt `nfet_01v8` 1/4 in weak inversion
(1.5 nA) under an lvt cascode on the same gate line. The threshold step between the two device
types, with the cascode at four times the unit's W/L, puts the bottoms at V(Y) of about 0.1 V, in
saturation and equal on both sides. This keeps IM within 0.2 % over 0.35 to 0.7 V with 0.25 V of
compliance. The output's part unit (W = 0.62, set from the trim bench) gives the 6.7. A ratio
error there is a span error, which the gain trim takes. IRM and IMU are one net through RG, so
the pdac units and the output unit see the diode's own gate voltage.

### 7.7 pdac

Iped = Iu (OT + 2), with Iu = 0.0210 IM (about 209 pA at GT = 8), so code 16 gives 0.378 IM and
each code moves the pedestal by about 1.5 % FS (0.263 us at tt). The units hang on IM's own gate
line, so the gain trim moves IM and Iped together and the pedestal stays put. Two fixed units are
used so that OT = 0 still leaves a pulse that the comparator passes cleanly (about 0.5 us at
slow). Each unit is a series stack of four 1.015/4 and three 1.015/9 devices, which gives Iped/IM
-1.2 % at fast and +3.8 % at slow against tt and no change from 27 to 85 C at fast. Each set has
its own lvt cascode at mdac's current density, so the ratio holds over 0.35 to 0.7 V at IPED.
The switches sit at the top of each set, two in series, so an off set leaks little into IPED.

### 7.8 Departures from the architecture

Iped/IM is 0.378 at code 16, not 0.4. The whole circuit adds about +0.05 us at tt that is not in
Iped/IM, and the core adds about 0.3 us more at the fast corner, where the widest pulse must keep
its margin to the clip (Design failures, section "Fast corner"). VTOP is VSS-referenced, at about
1.1 to 1.2 V, rather than VDD minus a PMOS Vgs. rbuf is a mirror OTA rather than a folded cascode,
which gives up some gain for the same gm at half the current.
