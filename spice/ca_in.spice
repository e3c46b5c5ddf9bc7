* ca_in: one regulated common-gate input of the current amplifier (ca).
*
* Ports: VDD VSS S D GO GI VBN VBP
*   S   summing node (P or N of ca): the input, low impedance
*   D   common-gate drain: the signal current leaves here into ca's PMOS mirror diode
*   GO  booster output
*   GI  common-gate transistor's gate. ca closes the loop with a wire GO-GI; the input
*       bench (benches/input.sp) opens that wire with a loop-gain probe.
*   VBN gate line of the 50 nA NMOS bias units (made in ca from IB_CA)
*   VBP gate line of the 12.5 nA PMOS booster loads (made in ca)
*
* Function: a 50 nA strong-inversion sink biases S; the common-gate NMOS carries
*   I(D) = 50 nA + (sinks steered onto S) - (current flowing into S from the input).
*   The booster (common-source NMOS, gate on S, 12.5 nA PMOS load) drives the CG gate so
*   that V(S) = Vgs(booster) and Rin = 1 / (gm_cg (1 + A_boost)).
* Designed for: A_boost >= 100 (long-channel input and load), V(S) 0.45 to 0.58 V over
*   the corners (>= 0.35 V for the NMOS sinks of ramp/mdac/pdac), Rin <= 50 kOhm with
*   I(D) from about 20 to 110 nA, phase margin >= 60 deg with the sensor and 1 pF pins on S.
* Departure from the plan: none. The loop's amplifier is its own leaf cell so that a bench
*   can open the loop (the plan's rule for loops inside a block).

.subckt ca_in VDD VSS S D GO GI VBN VBP
* input bias sink, 50 nA: one unit = 3 x (W 1 / L 20) in series, L_eff 60 um, Vov ~0.25 V:
* strong inversion keeps its noise (4kT g gm) and its mismatch low; Vdsat < 0.35 V
XIB1 S   VBN ib1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB2 ib1 VBN ib2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB3 ib2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* booster input: W 2 / L 20 at 12.5 nA: V(S) = Vgs 0.45..0.58 V, large area (40 um2)
* so that the two summing nodes match (sigma Vos < 1 mV), long L for gain
XBI  GO  S   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* booster load: 12.5 nA PMOS unit (W 1 / L 20, one quarter of ca's VBP bank), long L for gain
XBL  GO  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* common-gate device: low-Vt, wide, weak inversion: largest gm per nA (Rin), short L is
* enough because its noise and offset are suppressed by the loop (cascode action)
XCG  D   GI  S   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop compensation: makes GO the dominant pole, below the source-follower pole
* gm_cg/C(S) of the input node (sensor + 1 pF pin): 20 x 20 um MIM, 0.8 pF
XCC  GO  VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ca_in
