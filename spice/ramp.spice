* ramp -- capwidth's servoed triangle generator and its buffer
*
* Cramp (ten 0.398 pF MIM units, 3.98 pF, plus rbuf's input: Cramp' = 4.14 pF at tt) on node VR. CK = 1: a charge current of 2.5 Iramp + IB/4
* flows into VR while Iramp is always drawn out, so VR rises at about 1.5 Iramp to a clamp near
* VTOP; CK = 0: the charge current is steered to VSS and VR falls at Iramp for the whole half period, so the
* swing is dVs = Iramp (T/2) / Cramp' (the gain rests on Cramp', so the MIM is sized for it).
*
* Servo (sets Iramp so that dVs = 0.6 V at every corner):
*   Replica: Crep, one unit of Cramp's ten, is discharged in CK = 0 by Iramp / 4 (one NMOS unit of
*   the four that discharge Cramp) from the top level, and recharged and clamped there in CK = 1
*   (its discharge unit is steered to VDD meanwhile, and again once Vrep has crossed VLO, so the
*   unit never falls into triode). It crosses VLO = VTOP - dV after
*   tx = dV Crep' / (Iramp / 4). dV is the Vgs of a long NMOS diode (MZ, 0.42/20) near its
*   zero-temperature-coefficient density: 0.72 to 0.75 V over tt, ss -40 C and ff 85 C.
*   Pump, on CH1 during CK = 0 only: down by Idn = IB/16 while Vrep < VLO (PMOS-input comparator),
*   up by Iup = IB/32 all the half. Balance: Idn tb = Iup T/2, so tb = T/4 and tx = T/4 less the
*   comparator's delay (0.5 to 0.8 us):  Iramp = 16 dV Crep' / T,  dVs = 8 dV Crep' / Cramp'.
*   dVs rests on a MIM unit ratio, current unit ratios (replica 1/4, pump 1/2, each unit cascoded
*   to the same VDS) and dV; IB and the MIM density cancel.
*   Hold: CH1 (0.25 pF, split between VSS and VDD so it powers up near VG0) takes the pump's charge
*   in CK = 0; CH2 (1.1 pF, from VH to VG0) holds VH and is joined to CH1 in CK = 1 only, so Iramp
*   is constant through CK = 0 and steps once a period (at the CK rise).
*   Transconductor: VG0 is the top of a replica stack (two NMOS diodes in weak inversion, IB/2);
*   the transconductor is the same stack at 2.4 x with its top gate on VH, so
*   Iramp = 1.2 IB exp(Vch / (2 n Vt)). Vch = 0 at power-up (Iramp starts within 0.25 to 1.5 x of
*   its settled value), the loop gain per period Lp = Idn (T/4) / (2 n Vt (CH1 + CH2)) does not
*   depend on Iramp (0.4 at slow, about 0.9 at tt, 1.2 at fast, from IB's spread), and up and
*   down slew are equal (Iramp x or / about 1.5 a period).
*   States: Iramp near 0 -> Vrep stays above VLO -> pump up only; Iramp large or VR at VSS -> DN all
*   the half -> pump down; the discharge units stay saturated up to 3 x the settled Iramp, so the
*   replica's crossing always moves the right way; VH at a rail is left at the slew rate.
*
* Ports: VDD VSS CK CKB IB_RAMP IB_BUF VTOP IRM IDI VS_INT
*   IB_RAMP : about 100 nA sourced by bias into MNB here; IB_BUF: passed to rbuf's IB
*   VTOP    : the top level, a quiet DC node (for stmux): VSS + Vgs(MA) + dV, 1.08 to 1.20 V
*   IRM     : Iramp x 1, sourced (cascoded PMOS) into the mdac's NMOS diode, port 0.4 to 0.8 V
*   IDI     : Iramp / 4, sunk (cascoded NMOS), port 0.4 to 0.7 V
*   VS_INT  : rbuf's output, the ramp as driven onto the sensor node
*
* Levels are VSS-referenced (one chain: PMOS source -> VTOP -> MZ -> VLO -> MA -> VSS), so the
* window, about 0.55 to 1.15 V at tt, sits at least 0.4 V below VDD at 1.62 V and keeps rbuf's
* gain at the top. Both clamps are PMOS followers whose gate VCL is a twin diode's drain one
* |Vgs| below VTOP, and each clamp's drain is opened in CK = 0 so it draws nothing during the fall.
* Switches that are off while a small current must stay exact are standard-Vt devices (lvt ones
* leaked nanoamps at ff 85 C).
* IRM and Cramp's discharge are copies of the same PMOS master line, same unit, same cascode;
* the NMOS mirror MND -> MS has a cascoded diode, so IRM / I(discharge) = 1.00 at tt and slow.
*
* Figures: see doc/own-runs.md (make servo).
* Budget: about 1.3 uA here at tt plus rbuf (IB_RAMP and IB_BUF are counted in bias).
* Departure from doc/blocks.md: none in ports. VTOP is now VSS-referenced (about 1.1 to 1.2 V),
* no longer VDD minus a PMOS Vgs.

.subckt ramp VDD VSS CK CKB IB_RAMP IB_BUF VTOP IRM IDI VS_INT

* ---- bias lines from IB_RAMP ----
XMNB  IB_RAMP IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; IB_RAMP's diode (IB)
XMN1  vbp IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; IB into the PMOS diode
XMPB  vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; PMOS gate line VBP: W 4 carries IB
XMN2  vpc IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; IB/4 into the PMOS cascode bias
XMPC  vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; long diode: VPC about 0.2 V below the mirror gates
XMP1  vcn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; IB/4 into the NMOS cascode bias
XMNC  vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; long diode: VCN leaves the NMOS mirrors about 0.2 V

* ---- levels: one chain, VTOP -> dV -> VLO -> VSS ----
XMPT  VTOP vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; 1.5 IB: IB down the chain, IB/2 into MPL
XMZ   VTOP VTOP vlo VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; dV = Vgs at its zero-TC density (0.75 V, body at VSS)
XMA   vlo vlo VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; VLO = Vgs of a standard-Vt diode, about 0.52 V: places the window so its bottom stays in rbuf's input range
XMPL  vcl vcl VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; clamp reference: VCL = VTOP - |Vgs| at IB/2
XMNL  vcl IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; its IB/2

* ---- Cramp: ten units of the replica's MIM ----
XCR0  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; 0.398 pF unit 1 of 10: with rbuf's input (0.17 pF at tt) Cramp' = 4.14 pF = 0.414 pF * k (k = 10)
XCR1  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 2
XCR2  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 3
XCR3  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 4
XCR4  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 5
XCR5  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 6
XCR6  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 7
XCR7  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 8
XCR8  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 9
XCR9  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; unit 10

* ---- main charge and clamp ----
XMH   pc vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58        ; 2.5 Iramp (ten master units): rise at 1.5 Iramp, top reached in 2/3 of the half
XMHF  pc vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; IB/4 floor: the ramp still rises when Iramp is near zero
XMHS  vr CKB pc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; switch: into VR while CK = 1, off while CK = 0; standard Vt (an lvt switch leaked into VR at ff 85 C)
XMHD  VSS CK pc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; XMHS's twin to VSS while CK = 0: PC stays near one Vsg, so XMH never leaves saturation
XMCL  ncl vcl vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; clamp: 2.4 x MPL for about 2.4 x its current (1.5 Iramp + IB/4), so VR stops near VTOP
XMCS  ncl CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; opens the clamp in CK = 0: no leak during the fall

* ---- servo: transconductor VH -> Iramp, PMOS master diode ----
XMGR  vg0 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; IB/2 into the replica stack
XMG0  vg0 vg0 sg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; replica stack, upper diode (weak inversion; L 4 keeps DIBL small, its VDS differs from XMG's)
XMG0D sg0 sg0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; replica stack, lower diode: halves the gain to 1/(2 n Vt)
XCH1A vh1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9                                               ; CH1 0.25 pF, half to VSS: the pump integrates here in CK = 0 (on VG0 its current would move VG0)
XCH1B vh1 VDD sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9                                             ; and half to VDD: VH1 powers up at VDD/2, near VG0, so the first join moves VH little
XCH2  vh vg0 sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45                                          ; CH2 1.1 pF to VG0: holds VH (Vch = 0 at power-up); Lp = Idn (T/4) / (2 n Vt (CH1 + CH2))
XMT1  vh1 CK vh VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; joins CH1 to CH2 during CK = 1 only: Iramp is constant through CK = 0
XMT1D vh CKB vh VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; half-size dummy on CKB: takes back the charge XMT1 leaves on CH2 at the CK fall (it made dI 0.65 % larger in CK = 1, about 0.25 us of pedestal, and moved with VDD)
XMG   vpr vh sg VSS sky130_fd_pr__nfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58      ; transconductor, 2.4 x the replica: Iramp = 1.2 IB at Vch = 0, between the corners' needs
XMGD  sg sg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58       ; its degeneration diode, 2.4 x the replica's
* PMOS unit: Iramp / 4 each, W/L 0.5/8, every unit its own instance
XMR1  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; master diode, unit 1 of 4
XMR2  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; master diode, unit 2
XMR3  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; master diode, unit 3
XMR4  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; master diode, unit 4

* ---- IRM: Iramp x 1 out, cascoded ----
XMI1  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; IRM unit 1 of 4
XMI2  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; IRM unit 2
XMI3  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; IRM unit 3
XMI4  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; IRM unit 4
XMIC  IRM vpc pi VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cascode: IRM flat over the mdac's 0.4 to 0.8 V

* ---- discharge: Iramp x 1 copy, cascoded, into the NMOS diode MND ----
XMD1  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; discharge copy unit 1 of 4
XMD2  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; unit 2
XMD3  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; unit 3
XMD4  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; unit 4
XMDC  vnd vpc pd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cascode, same drop as IRM's
* NMOS unit: Iramp / 4, W/L 2/8: saturated from 0.25 V up to 3 x the settled Iramp, so the replica
* stays a current-source discharge when Iramp overshoots (0.5/8 units collapsed at 3 x and the servo cycled at fast)
XMNDC vnd vcn nnd VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; cascoded diode: the units below sit at the sinks' drain voltage (IRM/discharge 1.06 -> 1.0)
XMND1 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; NMOS diode unit 1 of 4
XMND2 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit 2
XMND3 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit 3
XMND4 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit 4
XMS1  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; Cramp's discharge, unit 1 of 4
XMS2  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; unit 2
XMS3  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; unit 3
XMS4  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; unit 4
XMSC  vr vcn ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; cascode: flat over VR's swing
XMQ1  nq vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; IDI: one unit = Iramp / 4
XMQC  IDI vcn nq VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; cascode: IDI flat from 0.4 to 0.7 V

* ---- replica: one Cramp unit, one discharge unit ----
XCP   vrp VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; Crep: one Cramp unit (0.398 pF MIM); with its gates and junctions it is a tenth of Cramp with rbuf's input
XMX1  nx vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; replica discharge: one unit = Iramp / 4
XMXC  nxc vcn nx VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; its cascode
XMXS  vrp CKB nxs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; steered into the replica while CK = 0
XMXS2 nxs kd nxc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; and only until the replica crosses VLO
XMXD  VDD CK nxc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; and to VDD while CK = 1, so the clamp carries the charge current alone (standard Vt)
XMXD2 VDD dn nxc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; or once it has crossed: run down to VSS, the unit fell into triode and kicked VND at each CK rise
XMYH  py vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; replica charge IB/2, MPL's current: the clamp then sits exactly at VTOP
XMYS  vrp CKB py VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; switch: charge while CK = 1 (standard Vt: no leak into the replica)
XMYD  VSS CK py VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; its twin to VSS while CK = 0, so XMYH stays saturated and VBP quiet
XMYC  nyc vcl vrp vrp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; replica clamp: MPL's twin at MPL's current
XMYCS nyc CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; opened in CK = 0

* ---- comparator: Vrep against VLO (PMOS inputs: VLO is about 0.43 V), DN = 1 while Vrep < VLO ----
XMK0  kt  vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; tail IB/2
XMK1  ka  vrp kt  kt  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; input (replica): small, its gate loads Crep
XMK2  kb  vlo kt  kt  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; input (VLO), its twin
XMK3  ka  ka  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; mirror diode
XMK4  kb  ka  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; mirror: kb falls when Vrep < VLO
XMK5  kc  kb  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; second stage: kc rises when Vrep < VLO
XMK6  kc  vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; its IB/4 load
XMK7  kd  kc  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; inverter
XMK8  kd  kc  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; inverter
XMK9  dn  kd  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; inverter: DN = 1 while Vrep < VLO
XMK10 dn  kd  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; inverter

* ---- charge pump on VH1, during CK = 0 only: Idn = IB/16 down while DN, Iup = IB/32 up all the half ----
* (one PMOS unit of the four-unit diode carries IB/32; every pump unit is cascoded to the same VDS)
* IB / 8 into the pump diode from four series units of MNB's length at half its width (a narrow
* long device here moved the pump current 3.5 x from slow to fast)
XMP0A vpq IB_RAMP q1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; IB/8 source, series unit 1 of 4
XMP0B q1  IB_RAMP q2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; unit 2
XMP0C q2  IB_RAMP q3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; unit 3
XMP0D q3  IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; unit 4
XMPPC vpq vpc cpp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; cascoded diode: every pump unit works at the same VDS (unequal VDS cost 20 % of the ratio at -40 C)
XMPP1 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; pump diode unit 1 of 4
XMPP2 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; unit 2
XMPP3 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; unit 3
XMPP4 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; unit 4
XMU0  cpu vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; Iup = one unit = IB/32
XMUC  pu  vpc cpu VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; its cascode
XMUS  vh1 CK pu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; up switch, on while CK = 0; standard Vt: an lvt switch leaked 1 nA, half of Iup
XMPD1 cpd vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; Idn = two units = IB/16, unit 1 of 2
XMPD2 cpd vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; unit 2
XMPDC pdn vpc cpd VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; its cascode
XMWDC pdn vcn cwd VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; cascoded NMOS diode, 1:1
XMWD  cwd pdn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; NMOS diode unit
XMW0  cw  pdn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; Idn, 1:1
XMW0C pw  vcn cw  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; its cascode
XMW1  pw2 dn  pw  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; down switch: Vrep < VLO (standard Vt: low leakage)
XMW2  vh1 CKB pw2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; down switch: CK = 0 (standard Vt)

* ---- buffer: unity-gain follower onto the sensor node ----
XBUF  VDD VSS vr VS_INT VS_INT IB_BUF rbuf                                                          ; OUT tied to INN here

.ends ramp
