* comp: hysteresis comparator of capwidth, on the integrator's outputs
*
* Ports: VDD VSS INP INN IB Q
*   INP, INN  gate inputs on OUTP/OUTN of ca_core; common mode anywhere from 0.6 to 1.1 V
*   IB        100 nA sourced in by bias (IB_CMP), taken by the NMOS diode MB
*   Q         rail to rail: 1 once INP - INN rises past VH, 0 once it falls past VL
*
* Designed for: hysteresis 5 to 15 mV centred on 0, input noise <= 0.2 mV rms, <= 3 uA, delay
* under 1 us at vd slopes down to 3 mV/us, all corners, CM 0.6 to 1.1 V at 1.62 V.
*
* Circuit: one stage with internal positive feedback: an lvt NMOS pair (weak inversion, so it
* keeps its tail in saturation at 0.6 V common mode) into PMOS diode loads M3/M4 cross-coupled by
* M6/M7 of ratio a = W6/W3 = 1.3. The stage flips when the pair's current ratio reaches a, so the
* trip points sit near +-n UT ln(a) (weak inversion), centred on 0 by symmetry; a was set on the
* bench (1.15 gave 4 mV, 1.4 gave 16 mV of hysteresis). M8/M9 copy the two load currents (1/2)
* into the M10/M11 mirror: a self-biased, rail-to-rail single-ended output, then three inverters (the first long, to cut its crowbar current) square the edge. Supply current:
* tail 1 uA + output 0.5 uA + bias 0.1 uA.
*
* Departures from the plan: none. The plan's port list had no IB; blocks.md adds it.

.subckt comp VDD VSS INP INN IB Q

* bias and tail
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode for the 100 nA from bias; long L for matching to the tail
XM5 T IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; tail, 10 x MB = 1 uA; lvt, weak inversion: saturated at Vds ~0.1 V (CM 0.6 V)

* input pair: large, for offset and flicker noise; weak inversion for gm/I and a low Vgs
XM1 A INP T VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; input +; pulls A down when INP is high
XM2 B INN T VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; input -

* loads: diodes M3/M4, cross-coupled M6/M7 at a = 2.6/2 = 1.3 (sets the hysteresis)
XM3 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode load, L = 2 for matching (offset)
XM4 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode load
XM6 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78  ; positive feedback, 1.3 x the diode: sets the trip points
XM7 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78  ; positive feedback

* output stage: copies of the load currents into an NMOS mirror
XM8 C A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/2 of M3's current
XM9 O B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/2 of M4's current
XM10 C C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror diode
XM11 O C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror output: O low while INP > INN (latched)

* squaring inverters: Q = /O
XN1 O1 O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; first inverter long: O moves at 0.5 uA, this limits its crowbar current
XP1 O1 O VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; first inverter
XN2 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XP2 O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum inverter
XN3 Q O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; Q driver: drives glue's gate inputs and a short wire
XP3 Q O2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; Q driver

.ends comp
