* ------------------------------------------------------------------------------------------------
* comp.spice  hysteresis comparator on the integrator's outputs
* ------------------------------------------------------------------------------------------------

.subckt comp VDD VSS INP INN IB Q

* ---- bias and tails ----
* the lvt tails copy IB at about 1.4 times their width ratio
XMB  IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5  T  IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58      ; 1.1 uA
XM15 TL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58      ; 1 uA

* ---- preamplifier ----
* Weak-inversion lvt pair, so that the tail keeps saturation at a 0.6 V common mode.
* Gain about 5, from (1 + a) / (1 - a) with a = W6/W3. The large loads set the noise bandwidth.
XM1 N1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 N2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM4 N2 N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM6 N1 N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.82 l=2.8 ad=0.5278 as=0.5278 pd=4.22 ps=4.22    ; a = 0.65
XM7 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.82 l=2.8 ad=0.5278 as=0.5278 pd=4.22 ps=4.22

* ---- latch ----
* cross-coupled ratio 1.6 over the diodes, small loads and the larger current for a fast escape
XM21 A N2 TL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 B N1 TL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM24 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM26 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1.4 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XM27 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1.4 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* ---- output ----
* O is a single-ended copy of B against a 0.3 uA sink.
XM9  O B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM11 O  IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; 0.3 uA

* The first inverter is long to limit its crowbar current while O moves slowly.
XN1 O1 O  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 O1 O  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 Q  O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 Q  O2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends comp
