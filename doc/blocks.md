# capwidth: block interfaces

The contract between the blocks of the first transistor cut. The plan (architecture, sections
"Principle: charge balance on CI" and "Blocks and ports") gives the equations; this page fixes
ports, directions, levels and signs so that blocks designed apart fit together. A departure from
the plan is named here and in doc/failures.md.

## Numbers

| quantity | value | from |
|---|---|---|
| T (CK period) | 50 us, CK = 1 for the first 25 us (phase A) | 20 kHz clock |
| FS | 17.5 us added at dC = 0.29 pF; pedestal 5 us | specification |
| k | 10: IM = Iramp / 10 at GT = 8 | plan |
| Cramp | 4.14 pF MIM (0.414 pF * k) | tau = dC k T / (2 Cramp) + 0.1 T |
| dVs (ramp swing) | 0.6 V, servoed | plan, R5 |
| Iramp | Cramp dVs / (T/2) = 99 nA at 0.6 V | |
| IM | 9.9 nA at GT = 8 | |
| Iped | 0.378 IM = 3.7 nA at OT = 16; 0.021 IM a code | the plan's 0.4 IM less about one unit: see pdac |
| dI | Iramp / 4 = 25 nA (needs dI > IM + Isig,max = 18 nA) | |
| Isig | dC |dVS/dt| = 7.0 nA at full scale | |
| CI | 0.1 pF split MIM across OUTP/OUTN plus cmfb's 1.8 pF from each output to VSS: about 0.9 to 1.2 pF effective (settled CK-rise levels and the phase-B slope at tt) | ca revision 2 |

## Supplies and levels

VDD 1.62 to 1.98 V, VSS = 0. Digital signals swing rail to rail. Analog PMOS are
`sky130_fd_pr__pfet_01v8_lvt` (the standard `pfet_01v8` needs |Vgs| of 0.97 V at 100 nA, W/L 4/2,
27 C, and 1.11 V at ss -40 C: too much at 1.62 V). `nfet_01v8_lvt` has no model under 0.42 um width.

## Bias currents

The bias block sources each bias current from a PMOS (cascoded) output into a port of the user
block; the user block receives it in an NMOS diode (or whatever it needs) to VSS. Nominal 100 nA
each, PTAT-like; no block may depend on its absolute value for the pulse width (the reference
current cancels). Ports: IB_RAMP, IB_BUF, IB_CA, IB_CMFB, IB_CMP.

## Steered currents and signs

All three steered currents are sinks: each port is the drain of an NMOS current source in ramp,
mdac or pdac. Each sensor pin has its own regulated input, and MODn sits at the two common-gate
drains, so the pins never switch. IDI and IPED are sunk from the sources of the PMOS output
cascodes, past the mirrors: a current sunk on the side that feeds OUTN makes vd rise. IM joins the
mirror diode DP or DN through a cascode that holds the IM port at 0.40 to 0.56 V. vd = v(OUTP) -
v(OUTN).

- MODn: CK = 1 sends input X's drain current to DP and input R's to DN; CK = 0 the reverse. The
  sensor current then always makes vd rise for dC > 0 (VS rises in CK = 1 and falls in CK = 0).
- IDI (dI): makes vd rise while CK = 1 and fall while CK = 0.
- IM: makes vd fall while SIM = 1 (SIM = CK or OUT) and rise while SIM = 0.
- IPED: makes vd rise while CK = 1; while CK = 0 it goes to a replica dump node.
- A current steered wholly to one side gives I/2 on CI (mirror ratio 1, output sinks shared).

Phase A (CK = 1): CI current 1/2 (Isig + dI - IM + Iped), vd rises through VH, OUT held low.
Phase B (CK = 0, OUT = 1): 1/2 (Isig - dI - IM), vd falls to VL, the comparator drops, OUT ends.
Phase C (CK = 0, OUT = 0): 1/2 (Isig - dI + IM), vd keeps falling.
Balance: IM tau = dC dVs + Iped T / 4.

## Cells and ports (port order as listed)

| cell | ports | notes |
|---|---|---|
| bias | VDD VSS IB_RAMP IB_BUF IB_CA IB_CMFB IB_CMP | beta multiplier and start-up; sourced 100 nA outputs |
| rbuf | VDD VSS INP INN OUT IB | the ramp's buffer OTA; the unity-gain wire is in ramp, so the buffer bench can open it |
| ramp | VDD VSS CK CKB IB_RAMP IB_BUF VTOP IRM IDI VS_INT | Cramp, clamp at the top level VTOP (exported), servoed fall current Iramp, rbuf inside; IRM sources Iramp x 1 into mdac; IDI sinks Iramp / 4 |
| stmux | VDD VSS TEST CK VS_INT VTOP VS VT INX INR | CRT = 0.19 pF on INR, CXT = 0.29 pF on INX, top plates on INX/INR, bottom plates on VT; TEST taken at a CK rise; TEST = 0: VS = VS_INT, VT = VTOP; TEST = 1: VT = VS_INT, VS = VTOP |
| ca | VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN | MODn, regulated common-gate inputs, steering, output mirrors, equalising switch across OUTP/OUTN while EQ = 1 |
| cmfb | VDD VSS OUTP OUTN IB_CMFB VCMFB | gate sensing, reference made inside from its bias |
| ca_core | VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN | ca + cmfb + CI (split MIM); the drawn level |
| comp | VDD VSS INP INN IB Q | hysteresis about 2 mV (1.4 to 2.9 mV over the corners), Q = 1 when INP - INN > VH |
| glue | VDD VSS CK Q TEST OUT SIM SIMB CKB TESTB EQ EQB | OUT = Q and /CK; SIM = CK or OUT; clip detector drives EQ |
| mdac | VDD VSS IRM GT0 GT1 GT2 GT3 IM IMU | IRM: Iramp sourced into the mdac's NMOS diode array; IM sink; IMU: the mirror's gate line, the IM unit for pdac |
| pdac | VDD VSS IMU OT0 OT1 OT2 OT3 OT4 IPED | NMOS units on the IMU gate line; IPED sink, 0.021 IM a code plus 2 fixed units, so OT = 0 still leaves a clean pulse (doc/failures.md, "Fast corner") |
| capwidth | VDD VSS CK TEST OT0 OT1 OT2 OT3 OT4 GT0 GT1 GT2 GT3 VS INX INR OUT | the top |

Trim codes are static pins, offset binary, bit 0 the least significant.
