* ---------------------------------------------------------------------------------------------
* stmux.spice  self-test multiplexer and on-chip MIM pair
* ---------------------------------------------------------------------------------------------

.subckt stmux VDD VSS TEST CK VS_INT VTOP VS VT INX INR

* ---- clock inverters ----
XI1N ckb CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; CK inverter
XI1P ckb CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; CK, buffered
XI2P ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- TEST flop, taken at the CK rise ----
* master latch, transparent while CK = 0
XT1N m1 ckb TEST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; input gate
XT1P m1 ckd TEST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1N m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; master inverter
XM1P m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM2N m3 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; master feedback inverter
XM2P m3 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; master feedback inverter, weak
XT2N m1 ckd m3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; feedback gate: holds while CK = 1
XT2P m1 ckb m3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave latch, transparent while CK = 1
XT3N s1 ckd m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; slave input gate
XT3P s1 ckb m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1N q  s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; slave inverter: Q
XS1P q  s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N s3 q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; slave feedback inverter
XS2P s3 q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; slave feedback inverter, weak
XT4N s1 ckb s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; slave feedback gate: holds while CK = 0
XT4P s1 ckd s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- switch drivers ----
XD1N qb q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; QB driver: four gates of the switches
XD1P qb q  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XD2N qd qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; Q driver
XD2P qd qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- follower gates ----
* low-Vt and wide: under 3 kOhm over 0.6 to 1.65 V at 1.62 V, under 10 ns of lag into the sensor
XA1N VS qb VS_INT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VS_INT -> VS while Q = 0
XA1P VS qd VS_INT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; PMOS half carries the top of the swing
XA2N VT qd VS_INT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VS_INT -> VT while Q = 1
XA2P VT qb VS_INT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- hold gates to VTOP ----
* static and small, and mostly the PMOS conducts
XB1N VT qb VTOP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; VTOP -> VT while Q = 0
XB1P VT qd VTOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N VS qd VTOP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; VTOP -> VS while Q = 1
XB2P VS qb VTOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- self-test pair, 2 fF/um2 ----
XCXT INX VT sky130_fd_pr__cap_mim_m3_1 w=12.04 l=12.04                                          ; CXT 0.29 pF, top plate on INX
XCRT INR VT sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75                                            ; CRT 0.19 pF, top plate on INR

.ends stmux
