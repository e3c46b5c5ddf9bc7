* ------------------------------------------------------------------------------------------------
* glue.spice  gates and clip detector between comp, ca and OUT
* ------------------------------------------------------------------------------------------------

* OUT = NOR(/Q, CK) takes CK and Q into one gate, so it has no hazard at the CK edges.
* Flop H takes Q at each CK rise (the pulse was clipped at T/2). Latch S is set by OUT and cleared
* while CK is high, and flop L takes /S at each CK rise (no pulse in the phase B just ended). While
* either flag holds, EQ shorts CI for the one-shot P after that CK rise. P ends about 8.5 us into phase A at tt (6.9 to 10.9 us over the corners), so that the rest
* of phase A brings vd near the level a mid-range width needs at the CK fall. The first pulse
* after a range fault then starts close to balance instead of about 6 us long. EQ must release
* well before the CK fall, or Q stays low and L flags again.
* The flops power up in an unknown state, so at most one spurious EQ follows power-up.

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
* clocked inverter, drives Y with /A while EN = 1 (ENB = 0); stacked devices, so a keeper of
* this kind is about half as strong as a minimum inverter and still far stronger than a leak
.subckt glue_cinv A Y EN ENB VDD VSS
XP1 PM A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y ENB PM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y EN NM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 NM A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends glue_cinv
* static master-slave flop, takes D at the rising edge of C; QO = D sampled
* Two non-overlapping phases are made locally from C by a cross-coupled NOR pair: P1 (master
* open) only while C is low, P2 (slave open) only while C is high, with both shut for about
* three gate delays between them, so D can never race through at either edge however slow C's
* edge is. Each latch holds its node with a clocked inverter that is off while its input gate
* is on, so the keeper can be as strong as a logic gate without a fight at the capture.
.subckt glue_dff D C QO VDD VSS
XB0 C C0 VDD VSS glue_inv  ; /C, squares CKB's slow edge at slow corner
XB1 C0 C1 VDD VSS glue_inv  ; C
XN1 C1 P2D P1 VDD VSS glue_nor2  ; P1 = /C and slave shut
XN2 C0 P1D P2 VDD VSS glue_nor2  ; P2 = C and master shut
XD1 P1 P1X VDD VSS glue_inv  ; P1B, also the first of two delays for the non-overlap
XD2 P1X P1D VDD VSS glue_inv
XD3 P2 P2X VDD VSS glue_inv  ; P2B
XD4 P2X P2D VDD VSS glue_inv
XT1 D M1 P1 P1X VDD VSS glue_tg  ; master input, open while C is low
XI1 M1 M2 VDD VSS glue_inv
XK1 M2 M1 P1X P1 VDD VSS glue_cinv  ; master keeper, on while the input gate is shut
XT2 M2 S1 P2 P2X VDD VSS glue_tg  ; slave input, open while C is high
XI2 S1 QO VDD VSS glue_inv
XK2 QO S1 P2X P2 VDD VSS glue_cinv  ; slave keeper

* Without these, ngspice solved the step in which Q switched next to flop H with both its latches
* in their other state, a false EQ 0.95 us after a CK rise (range bench, OT 31, GT 15, full scale,
* tt). 18 fF on each input node holds the step's solution where the latch was.
XCM1 M1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCS1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends glue_dff

* ---- clock, test ----
XICK CK CKB VDD VSS glue_inv wn=1 wp=2  ; CKB drives ca's MODn and steering gates (a few 10 fF)
XICK2 CKB CKI VDD VSS glue_inv  ; local CK for flop H and the gates
XICK3 CKB CKO VDD VSS glue_inv wn=0.84 wp=1.68  ; the one-shot's own clock, kept off CKI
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
* X falls slowly after CK rises through sixteen nfet 0.42/15 in series into 2 pF. Only the top
* device switches, so the stack does not load CKO. L = 20 stops ngspice at ss -40 C (Pclm < 0).
XXP X CKO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; resets X to VDD at once when CK falls
XXN1 X CKO XS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN2 XS1 VDD XS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN3 XS2 VDD XS3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN4 XS3 VDD XS4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN5 XS4 VDD XS5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN6 XS5 VDD XS6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN7 XS6 VDD XS7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN8 XS7 VDD XS8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN9 XS8 VDD XS9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN10 XS9 VDD XS10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN11 XS10 VDD XS11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN12 XS11 VDD XS12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN13 XS12 VDD XS13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN14 XS13 VDD XS14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN15 XS14 VDD XS15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXN16 XS15 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; about 2 pF
XIX X XD VDD VSS glue_inv wn=0.42 wp=0.84 l=1  ; slow input, L = 1 limits its crowbar current
XIX2 XD XDN VDD VSS glue_inv  ; /XD
* P starts after flops H and L have taken Q and /S, so EQ has no glitch from last period's flag.
* With the 18 fF on their nodes the flops take about 3 ns at slow.
XDP1 CKI CKP1 VDD VSS glue_inv l=2
XDP2 CKP1 CKP VDD VSS glue_inv l=2
XNP CKP XDN PB VDD VSS glue_nand2  ; PB = /(CK and /XD)

* ---- clip detector ----
XFH Q CKI H VDD VSS glue_dff  ; H = Q at the CK rise: clipped at T/2

* Flop L once took /Q at the CK fall, and flagged the narrowest pulses at slow, whose Q rises a few
* 10 ns after the CK fall because vd still climbs there. It now looks back over the whole phase B.
* S is cleared by the delayed CKP, so flop L has taken /S before the clear arrives.
XNS1 CKP SB S VDD VSS glue_nor2  ; S: a pulse was seen in this phase B
XNS2 OUTC S SB VDD VSS glue_nor2
XCS S VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  ; held as the flops' nodes are
XFL SB CKI L VDD VSS glue_dff  ; L = no pulse in the phase B that ends at this CK rise
XNHL H L HLB VDD VSS glue_nor2
XIHL HLB HL VDD VSS glue_inv
XIP PB P VDD VSS glue_inv
XNE P HL EQB VDD VSS glue_nand2  ; EQB = /(P and (H or L))
XIE EQB EQ VDD VSS glue_inv wn=0.84 wp=1.68  ; EQ drives ca's equalising switch

.ends glue
