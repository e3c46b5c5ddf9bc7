* ---------------------------------------------------------------------------------------------
* ramp.spice  servoed triangle generator and its buffer
* ---------------------------------------------------------------------------------------------

.subckt ramp VDD VSS CK CKB IB_RAMP IB_BUF VTOP IRM IDI VS_INT

* ---- bias lines from IB_RAMP ----
XMNB  IB_RAMP IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; IB_RAMP's diode (IB)
XMN1  vbp IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; IB into the PMOS diode
XMPB  vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; PMOS gate line VBP: W 4 carries IB
XMN2  vpc IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; IB/4 into the PMOS cascode bias
XMPC  vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; long diode: VPC about 0.2 V below the mirror gates
XMP1  vcn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; IB/4 into the NMOS cascode bias
XMNC  vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; long diode: VCN leaves the NMOS mirrors about 0.2 V

* ---- levels, VTOP -> dV -> VLO -> VSS ----
XMPT  VTOP vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; 1.5 IB: IB down the chain, IB/2 into MPL
XMZ   VTOP VTOP vlo VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; dV = Vgs at its zero-TC density (0.75 V, body at VSS)
XMA   vlo vlo VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; VLO = Vgs of a standard-Vt diode: keeps the window's foot in rbuf's input range
XMPL  vcl vcl VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; clamp reference: VCL = VTOP - |Vgs| at IB/2
XMNL  vcl IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; its IB/2

* ---- Cramp ----
XCR0  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; 0.398 pF unit 1 of 10: with rbuf's input (0.17 pF) Cramp' = 4.14 pF
XCR1  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR2  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR3  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR4  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR5  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR6  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR7  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR8  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10
XCR9  vr VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10

* ---- main charge and clamp ----
XMH   pc vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58        ; 2.5 Iramp (ten master units): rise at 1.5 Iramp, top reached in 2/3 of the half
XMHF  pc vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; IB/4 floor: the ramp still rises when Iramp is near zero
XMHS  vr CKB pc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; switch: into VR while CK = 1, standard Vt for low leakage
XMHD  VSS CK pc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; twin to VSS while CK = 0, so XMH stays saturated
XMCL  ncl vcl vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; clamp: 2.4 x MPL for about 2.4 x its current (1.5 Iramp + IB/4), so VR stops near VTOP
XMCS  ncl CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; opens the clamp in CK = 0: no leak during the fall

* ---- servo transconductor and master diode ----
XMGR  vg0 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; IB/2 into the replica stack
XMG0  vg0 vg0 sg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; replica stack, upper diode (weak inversion; L 4 keeps DIBL small, its VDS differs from XMG's)
XMG0D sg0 sg0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; replica stack, lower diode: halves the gain to 1/(2 n Vt)
XCH1A vh1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9                                               ; CH1 0.25 pF, half to VSS: the pump integrates here in CK = 0 (on VG0 its current would move VG0)
XCH1B vh1 VDD sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9                                             ; and half to VDD: VH1 powers up at VDD/2, near VG0, so the first join moves VH little
XCH2  vh vg0 sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45                                          ; CH2 1.1 pF to VG0: holds VH (Vch = 0 at power-up); Lp = Idn (T/4) / (2 n Vt (CH1 + CH2))
XMT1  vh1 CK vh VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; joins CH1 to CH2 during CK = 1 only: Iramp is constant through CK = 0
XMT1D vh CKB vh VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; half-size dummy on CKB: takes back XMT1's charge on CH2 at the CK fall
XMG   vpr vh sg VSS sky130_fd_pr__nfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58      ; transconductor, 2.4 x the replica: Iramp = 1.2 IB at Vch = 0, between the corners' needs
XMGD  sg sg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58       ; its degeneration diode, 2.4 x the replica's
* PMOS unit: Iramp / 4 each, W/L 0.5/8, every unit its own instance
XMR1  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; master diode, unit 1 of 4
XMR2  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4  vpr vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- IRM, Iramp x 1 ----
XMI1  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; IRM unit 1 of 4
XMI2  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4  pi vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC  IRM vpc pi VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cascode: IRM flat over the mdac's 0.4 to 0.8 V

* ---- discharge and IDI ----
XMD1  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; discharge copy unit 1 of 4
XMD2  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4  pd vpr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDC  vnd vpc pd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cascode, same drop as IRM's
* NMOS unit: Iramp / 4, W/L 2/8, saturated from 0.25 V up to 3 x the settled Iramp, so the replica
* stays a current-source discharge when Iramp overshoots
XMNDC vnd vcn nnd VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; cascoded diode: the units sit at the sinks' drain voltage
XMND1 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; NMOS diode unit 1 of 4
XMND2 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND3 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND4 nnd vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; Cramp's discharge, unit 1 of 4
XMS2  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4  ns vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC  vr vcn ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; cascode: flat over VR's swing
XMQ1  nq vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; IDI: one unit = Iramp / 4
XMQC  IDI vcn nq VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; cascode: IDI flat from 0.4 to 0.7 V

* ---- replica ----
XCP   vrp VSS sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10                                          ; Crep: one Cramp unit (0.398 pF MIM); with its gates and junctions it is a tenth of Cramp with rbuf's input
XMX1  nx vnd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; replica discharge: one unit = Iramp / 4
XMXC  nxc vcn nx VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXS  vrp CKB nxs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; steered into the replica while CK = 0
XMXS2 nxs kd nxc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; and only until the replica crosses VLO
XMXD  VDD CK nxc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; and to VDD while CK = 1, so the clamp carries the charge current alone (standard Vt)
XMXD2 VDD dn nxc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; or once it has crossed, so the unit never falls into triode
XMYH  py vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; replica charge IB/2, MPL's current: the clamp then sits exactly at VTOP
XMYS  vrp CKB py VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; switch: charge while CK = 1 (standard Vt: no leak into the replica)
XMYD  VSS CK py VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; its twin to VSS while CK = 0, so XMYH stays saturated and VBP quiet
XMYC  nyc vcl vrp vrp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; replica clamp: MPL's twin at MPL's current
XMYCS nyc CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; opened in CK = 0

* ---- comparator, Vrep against VLO ----
* PMOS inputs, because VLO is low
XMK0  kt  vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; tail IB/2
XMK1  ka  vrp kt  kt  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; input (replica): small, its gate loads Crep
XMK2  kb  vlo kt  kt  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; input (VLO), its twin
XMK3  ka  ka  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; mirror diode
XMK4  kb  ka  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; mirror: kb falls when Vrep < VLO
XMK5  kc  kb  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; second stage: kc rises when Vrep < VLO
XMK6  kc  vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; its IB/4 load
XMK7  kd  kc  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK8  kd  kc  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK9  dn  kd  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; DN = 1 while Vrep < VLO
XMK10 dn  kd  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- charge pump on VH1 ----
* Idn = IB/16 while DN, Iup = IB/32 all the half, both in CK = 0 only
* IB / 8 into the pump diode from four series units of MNB's length at half its width, because a
* narrow long device here moved the pump current 3.5 x from slow to fast
XMP0A vpq IB_RAMP q1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; IB/8 source, series unit 1 of 4
XMP0B q1  IB_RAMP q2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0C q2  IB_RAMP q3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0D q3  IB_RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPC vpq vpc cpp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; cascoded diode: every pump unit at the same VDS
XMPP1 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; pump diode unit 1 of 4
XMPP2 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP3 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP4 cpp vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU0  cpu vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; Iup = one unit = IB/32
XMUC  pu  vpc cpu VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUS  vh1 CK pu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; up switch, on while CK = 0, standard Vt for low leakage
XMPD1 cpd vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; Idn = two units = IB/16, unit 1 of 2
XMPD2 cpd vpq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDC pdn vpc cpd VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWDC pdn vcn cwd VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; cascoded NMOS diode, 1:1
XMWD  cwd pdn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; NMOS diode unit
XMW0  cw  pdn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; Idn, 1:1
XMW0C pw  vcn cw  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1  pw2 dn  pw  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; down switch: Vrep < VLO (standard Vt: low leakage)
XMW2  vh1 CKB pw2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; down switch: CK = 0 (standard Vt)

* ---- buffer onto the sensor node ----
XBUF  VDD VSS vr VS_INT VS_INT IB_BUF rbuf                                                          ; OUT tied to INN here

.ends ramp
