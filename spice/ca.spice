* ca: fully differential current amplifier of gain 1/2 with the input commutator MODn,
* regulated common-gate inputs, the dI / IM / Iped steering switches and the CI
* equalising switch.
*
* Ports (doc/blocks.md): VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN
*   INX, INR  sensor inputs (low impedance, about 0.5 V)
*   IDI, IM, IPED  drains of NMOS sinks in ramp/mdac/pdac, steered here onto the P or N side:
*     IDI to N while CK = 1, to P while CK = 0; IM to P while SIM = 1, to N while SIM = 0;
*     IPED to N while CK = 1, to the dump node while CK = 0. IDI and IPED join the summing
*     nodes P/N; IM joins the P/N side's mirror diode DP/DN through a cascode (see below),
*     which gives the same sign and gain. The IM port sits at 0.44 to 0.58 V over the corners.
*   IB_CA     100 nA sourced in by bias, received in an NMOS diode
*   VCMFB     gate line of the output sinks, driven by cmfb
*   OUTP/OUTN outputs onto CI; vd = v(OUTP) - v(OUTN)
* Signs: current into P makes vd rise. Each summing node's common-gate current
*   I(cg) = 50 nA + sinks - input is copied 1:1 by a cascoded PMOS mirror to the opposite
*   output (P side -> OUTN, N side -> OUTP); OUTP and OUTN are sunk by equal cascoded NMOS
*   sinks on VCMFB. So the CI current is 1/2 (I into P - I into N).
* MODn: CK = 1 joins INX to P and INR to N; CK = 0 joins INX to N and INR to P.
* Designed for: Rin <= 50 kOhm incl. MODn (about 10 kOhm at tt), summing nodes at 0.45 to
*   0.58 V over the corners, input bias 50 nA a side from strong-inversion sinks, output
*   range about 0.5 V to VDD - 0.5 V, output resistance of several GOhm (leak time with
*   CI >= 100 T), 100 nA from IB_CA and about 0.45 uA from VDD.
* Departures from the plan: the regulated input (booster + common-gate device) is the leaf
*   cell ca_in, its loop closed here by the wires GOP and GON, so that benches/input.sp
*   can open it. IM is steered into the mirror diodes DP/DN, not into the summing nodes
*   (doc/blocks.md says "summing node"; ports, signs and gain are unchanged): its edge comes
*   with OUT, as little as 3 us before the CK rise at full scale, too close for the input loop
*   to settle before MODn swaps the sensor pins (whole-circuit nl at tt: last step 12 % short).
*   12.5 nA more from VDD for the IM cascode's bias.

.subckt ca VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN

* ---- bias from IB_CA (100 nA in): NMOS diode of two 50 nA units, gate line IB_CA ----
* unit = 3 x (W 1 / L 20) in series, the same unit as the input bias sinks in ca_in
XBD1a IB_CA IB_CA bd1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD1b bd1a  IB_CA bd1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD1c bd1b  IB_CA VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2a IB_CA IB_CA bd2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2b bd2a  IB_CA bd2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2c bd2b  IB_CA VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBP: 50 nA unit into a bank of four PMOS diodes -> 12.5 nA PMOS units ----
XBPa VBP  IB_CA bpa  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPb bpa  IB_CA bpb  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPc bpb  IB_CA VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four diode units, same W 1 / L 20 as the booster loads in ca_in: 12.5 nA each
XPB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VPC: PMOS cascode gate of the output mirrors ----
* 50 nA into a long PMOS diode (3 x W 0.5 / L 20): |Vgs| about 0.97 V at tt, so the mirror's
* top devices keep Vsd about 0.5 V (> Vdsat 0.25 V) and the cascodes stay saturated
XPCa VPC IB_CA pca VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCb pca IB_CA pcb VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCc pcb IB_CA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC1 VPC VPC pc1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPC2 pc1 VPC pc2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPC3 pc2 VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- VNC: NMOS cascode gate of the output sinks ----
* 12.5 nA PMOS unit into a long NMOS diode (2 x W 0.5 / L 20): about 0.63 V at tt, so the
* sinks keep Vds about 0.25 V and the output can fall to about 0.45 V
XNCs VNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC1 VNC VNC nc1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC2 nc1 VNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- MODn: input commutator, NMOS switches (nodes sit near 0.5 V: Vgs 1.1 to 1.5 V on) ----
* minimum size for least charge; Ron about 3 kOhm, small beside the 50 kOhm Rin budget
XMXP INX CK  P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN INR CK  N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXN INX CKB N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP INR CKB P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- steering switches after MODn (minimum size; P and N see the same junctions) ----
XDIN IDI  CK   N    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDIP IDI  CKB  P    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDN IPED CK   N    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDD IPED CKB  DUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- IM steering: at the mirror diodes DP/DN, not at the summing nodes ----
* IM is the only current switched at a time set by OUT, which can come a few us before the CK
* rise. Steered at P/N, its step disturbed the regulated input for ~10 us (P - N up to 7 mV), and
* MODn then swapped the sensor pins (1.2 to 1.5 pF each) while they were off their settled level:
* about 5 fC a period moved between the halves at full scale, a 12 % short last step. Steered
* into the diodes, it adds to the same mirror current with the same sign and gain (I(DP) = I(CG)
* + IM while SIM = 1) and never passes the input loop. IMC, a cascode on the IM port, holds the
* mdac's output at 0.50 V at tt, 0.58 V at slow, 0.44 V at fast (mdac wants 0.35 to 0.7 V)
* while DP/DN move 1.05 to 1.17 V (tt).
* switches: low-Vt, minimum size (sources at IMC, about 1.1 V: Vgs ~0.7 V when on)
XIMP imc  SIM  DP   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMN imc  SIMB DN   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cascode: low-Vt, L 1 for output resistance; its gate VBIM sets the IM port at VBIM - Vgs
XIMC imc  VBIM IM   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VBIM: 12.5 nA PMOS unit into a std-Vt diode over a low-Vt diode: 0.95 V at tt, 1.13 V at
* slow (the cascode keeps 0.14 V across it there, DP at 0.72 V) and 0.79 V at fast
XBIMS VBIM VBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIM1 VBIM VBIM bim1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIM2 bim1 bim1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy, always off: gives P the junction that XPDN gives N (leakage and charge balance)
XPDP DUMP VSS  P    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- dump node: replica of the booster input (two units) fed by 25 nA, so DUMP sits at
* the summing nodes' voltage; Iped (4 nA) moves it by under 10 mV ----
XDS1 DUMP VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS2 DUMP VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDD1 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD2 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- regulated common-gate inputs (loop closed by the wires GOP, GON) ----
XINP VDD VSS P DP GOP GOP IB_CA VBP ca_in
XINN VDD VSS N DN GON GON IB_CA VBP ca_in

* ---- PMOS output mirrors, low-voltage cascode, ratio 1 ----
* top devices: 2 x (W 2 / L 20) in series, 80 um2, Vov about 0.25 V at 70 nA (matching
* and noise); cascodes W 2 / L 2 low-Vt. P side: diode on DP, copy to OUTN.
XMPDP1 mpd1 DP VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDP2 xdp  DP mpd1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCDP  DP  VPC xdp  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOP1 mpo1 DP VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOP2 xop  DP mpo1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCOP  OUTN VPC xop VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
* N side: diode on DN, copy to OUTP
XMPDN1 mnd1 DN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDN2 xdn  DN mnd1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCDN  DN  VPC xdn  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPON1 mno1 DN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPON2 xon  DN mno1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCON  OUTP VPC xon VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output sinks on VCMFB, cascoded; each side two units of 3 x (W 1 / L 20) in series
* (the unit of cmfb's VCMFB diode), about 35 nA a unit ----
XNCOP OUTP VNC yp  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1a yp  VCMFB sp1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1b sp1a VCMFB sp1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1c sp1b VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2a yp  VCMFB sp2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2b sp2a VCMFB sp2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2c sp2b VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCON OUTN VNC yn  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1a yn  VCMFB sn1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1b sn1a VCMFB sn1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1c sn1b VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2a yn  VCMFB sn2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2b sn2a VCMFB sn2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2c sn2b VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- EQ: equalising switch across CI (clip recovery); L 1 so that it leaks little ----
XEQN OUTP EQ  OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEQP OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ca
