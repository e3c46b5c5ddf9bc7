* ------------------------------------------------------------------------------------------------
* glue.spice  gates and clip detector between comp, ca and OUT
* ------------------------------------------------------------------------------------------------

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
* transmission gate, on while C = 1 (CB = 0); L = 1 keeps its leakage off the held nodes
.subckt glue_tg A B C CB VDD VSS
XN A C B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A CB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends glue_tg

* ---- clock, test ----
XICK CK CKB VDD VSS glue_inv wn=1 wp=2  ; CKB drives ca's MODn and steering gates (a few 10 fF)
XICK2 CKB CKI VDD VSS glue_inv  ; local CK for the clip detector and the gates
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
* P starts after the sampling gate has shut, so EQ has no glitch from last period's flags.
* P ends about 8.5 us into phase A at tt (6.9 to 10.9 us over the corners). EQ must release well
* before the CK fall, or Q stays low and S flags again.
XDP1 CKI CKP1 VDD VSS glue_inv l=2
XDP2 CKP1 CKP VDD VSS glue_inv l=2
XNP CKP XDN PB VDD VSS glue_nand2  ; PB = /(CK and /XD)

* ---- clip detector ----
* HB and S hold their flags on a 50 fF MIM with no keeper. With ngspice's 20 ns steps a latch here
* could settle to its other state in one step, and a held node has only one solution. Both are
* read only while P is high.
XIQH Q QH VDD VSS glue_inv  ; /Q for the sample, so its load stays off OUT's path
XICL CKI CLB VDD VSS glue_inv  ; local clock pair for the sampling gate
XICL2 CLB CL VDD VSS glue_inv
XTH QH HB CLB CL VDD VSS glue_tg  ; HB = /Q at the CK rise: low when the pulse was clipped at T/2
XCH HB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* S is set while OUT is high and cleared in phase A once P has ended, so during P it tells whether
* the phase B just ended had a pulse. It holds for up to 36 us, so both stacks use long devices.
XIPD P PD VDD VSS glue_inv
XIX3 XDN XDD VDD VSS glue_inv
XSP1 SPM OUTI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; set while OUT is high
XSP2 S OUTI SPM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN1 S PD SNM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; clear after P, before the CK fall
XSN2 SNM XDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS S VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XNHL HB S HL VDD VSS glue_nand2  ; HL = clipped or no pulse
XIP PB P VDD VSS glue_inv
XNE P HL EQB VDD VSS glue_nand2  ; EQB = /(P and HL)
XIE EQB EQ VDD VSS glue_inv wn=0.84 wp=1.68  ; EQ drives ca's equalising switch

.ends glue
