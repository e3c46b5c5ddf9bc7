* glue: the hand-written CMOS gates of capwidth between comp, ca and the pin OUT
*
* Ports: VDD VSS CK Q TEST OUT SIM SIMB CKB TESTB EQ EQB
*   CK    the 20 kHz clock (1 = phase A)      Q     comp's output
*   TEST  self-test select (static)           OUT   Q and /CK: the pulse pin (100 fF + sequencer)
*   SIM   CK or OUT, SIMB its complement: IM's sign in ca (SIM = 1: IM pulls vd down)
*   CKB   /CK for ca's MODn and steering      TESTB /TEST
*   EQ    equalising switch across CI in ca (EQB its complement)
*
* OUT = NOR(/Q, CK): CK and Q are independent inputs of one gate, so no hazard at the CK edges;
* SIM = /NOR(CK, OUT).
*
* Clip detector (review R9): flop H takes Q at each CK rise (Q still high: the pulse was clipped at
* T/2); flop L takes /Q at each CK fall (Q still low: no pulse in that period). While H or L holds,
* EQ closes for the one-shot pulse P after each CK rise. P is derived from CK alone: node X (= /CK)
* is pulled down after a CK rise through a long NMOS stack into a 1 pF MIM, so the delayed copy XD
* rises ~1.5 us later, P = CK and /XD. A short EQ, not all of phase A: CI is emptied, then phase A
* still drives vd up through VH, so the next CK fall sees Q = 1 and the flags clear (an EQ held for
* all of phase A would keep Q low and flag itself forever). After EQ vd = 0 lies inside the
* hysteresis, so Q keeps its state; the loop settles from vd = 0 within a few periods.
* The flops power up in an unknown state: at most one spurious EQ follows, which is harmless.
* Flops are static master-slave flops that make both clock phases locally from one clock input.
* (First cut: the flops took CKB and CKI from the shared inverters, and CKI also drove the
* one-shot's ~0.3 pF of long gates; its slow fall overlapped CKB and flop H raced through at the
* CK fall at ff 85 C. The one-shot now has its own clock driver, CKO.)
*
* Departures from the plan: EQ and EQB are glue outputs (blocks.md), not in the plan's port list.

.subckt glue VDD VSS CK Q TEST OUT SIM SIMB CKB TESTB EQ EQB

* ---- private gates ----
.subckt glue_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends glue_inv
.subckt glue_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends glue_nor2
.subckt glue_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends glue_nand2
* transmission gate, on while C = 1 (CB = 0)
.subckt glue_tg A B C CB VDD VSS
XN A C B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A CB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends glue_tg
* static master-slave flop, takes D at the rising edge of C; QO = D sampled
* C is squared by two inverters first, because CKB's edge is slow at slow corner. The slave's
* input gate opens on C1, one inverter ahead of CN, so that it is shut before the master opens at
* the falling edge. (With both on CN and CP, D raced through flop L at the CK rise at slow.)
.subckt glue_dff D C QO VDD VSS
XB0 C C0 VDD VSS glue_inv
XB3 C0 C1 VDD VSS glue_inv
XB1 C1 CN VDD VSS glue_inv
XB2 CN CP VDD VSS glue_inv
XT1 D M1 CN CP VDD VSS glue_tg
XI1 M1 M2 VDD VSS glue_inv
XI2 M2 M3 VDD VSS glue_inv wn=0.42 wp=0.42 l=1
XT2 M3 M1 CP CN VDD VSS glue_tg
XT3 M2 S1 C1 CN VDD VSS glue_tg
XI3 S1 QO VDD VSS glue_inv
XI4 QO S3 VDD VSS glue_inv wn=0.42 wp=0.42 l=1
XT4 S3 S1 CN CP VDD VSS glue_tg
.ends glue_dff

* ---- clock, test ----
XICK CK CKB VDD VSS glue_inv wn=1 wp=2  ; CKB drives ca's MODn and steering gates (a few 10 fF)
XICK2 CKB CKI VDD VSS glue_inv  ; local CK for flop H and the gates
XICK3 CKB CKO VDD VSS glue_inv wn=0.84 wp=1.68  ; CK for the one-shot's long gates (~0.3 pF), kept off CKI
XITB TEST TESTB VDD VSS glue_inv  ; TESTB, static

* ---- OUT = Q and /CK, buffered for 100 fF ----
XIQ Q QB VDD VSS glue_inv  ; /Q
XNO QB CK OUTA VDD VSS glue_nor2  ; OUTA = Q and /CK in one gate: no hazard at CK edges
XIO1 OUTA OUTI VDD VSS glue_inv
XIO2 OUTI OUT VDD VSS glue_inv wn=1 wp=2  ; drives the 100 fF pin load and the sequencer: ~1 ns edge

* ---- SIM = CK or OUT ----
XNS CKI OUTC SIMB VDD VSS glue_nor2  ; SIMB = /(CK or OUT)
XIO3 OUTI OUTC VDD VSS glue_inv  ; OUT copy for SIM, so the pin load does not slow SIM
XIS SIMB SIM VDD VSS glue_inv wn=1 wp=2  ; SIM drives ca's IM steering pair

* ---- one-shot P after each CK rise ----
* X falls slowly after CK rises: five nfet 0.42/15 in series (~1 uA at Vgs = VDD) into 1 pF.
* (0.42/20 was tried first: its model bin stops ngspice at ss -40 C with Pclm < 0.)
XXP X CKO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; resets X to VDD at once when CK falls
XXN1 X CKO XS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-down: with the MIM it sets P ~ 1.5 us
XXN2 XS1 CKO XS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-down, in series
XXN3 XS2 CKO XS3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-down, in series
XXN4 XS3 CKO XS4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-down, in series
XXN5 XS4 CKO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-down, in series
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; ~1 pF: the one-shot's timing capacitor
XIX X XD VDD VSS glue_inv wn=0.42 wp=0.84 l=1  ; XD = CK delayed ~1 us (rising edge only); slow input: L = 1 limits its crowbar current
XIX2 XD XDN VDD VSS glue_inv  ; /XD
XNP CKI XDN PB VDD VSS glue_nand2  ; PB = /(CK and /XD)

* ---- clip detector ----
XFH Q CKI H VDD VSS glue_dff  ; H = Q at the CK rise: clipped at T/2
XFL QB CKB L VDD VSS glue_dff  ; L = /Q at the CK fall: no pulse
XNHL H L HLB VDD VSS glue_nor2
XIHL HLB HL VDD VSS glue_inv
XIP PB P VDD VSS glue_inv
XNE P HL EQB VDD VSS glue_nand2  ; EQB = /(P and (H or L))
XIE EQB EQ VDD VSS glue_inv wn=0.84 wp=1.68  ; EQ drives ca's equalising switch

.ends glue
