* ---------------------------------------------------------------------------------------------
* ca_in.spice  regulated common-gate input of ca
* ---------------------------------------------------------------------------------------------
* S is the sensor pin, D the common-gate drain (to MODn). GO is the booster output and GI the
* common-gate gate: ca joins them, and benches/input.sp opens that wire with its probe.
* The sink at S and the return source at D both sit before MODn, so their difference (Is,
* about 55 nA) is all that reaches the mirrors, and their mismatch is commutated.

.subckt ca_in VDD VSS S D GO GI VBS VBR VBP

* bias sink, 175 nA at Vov about 0.42 V
* White noise is 4kT (2/3) gm, so the overdrive is set as high as the headroom under S allows.
XIS1 S   VBS is1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS2 is1 VBS is2 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS3 is2 VBS is3 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS4 is3 VBS is4 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS5 is4 VBS is5 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS6 is5 VBS is6 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS7 is6 VBS is7 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XIS8 is7 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78

* return source, 120 nA at Vov about 0.45 V: more would leave it in triode at fast, where the
* drains sit 0.55 V under VDD
XIR1 D   VBR ir1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=17 ad=0.52 as=0.52 pd=4.18 ps=4.18
XIR2 ir1 VBR ir2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=17 ad=0.52 as=0.52 pd=4.18 ps=4.18
XIR3 ir2 VBR ir3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=17 ad=0.52 as=0.52 pd=4.18 ps=4.18
XIR4 ir3 VBR ir4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=17 ad=0.52 as=0.52 pd=4.18 ps=4.18
XIR5 ir4 VBR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=17 ad=0.52 as=0.52 pd=4.18 ps=4.18

* common-gate device, weak inversion for the most gm per nA
XCG  D   GI  S   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* booster, five VBP units (62.5 nA at tt)
* Its voltage noise moves charge C_S v_n through the pin at each CK edge, and MODn commutates
* that charge. Five units rather than one cut this term of the jitter from 44 to 32 ns rms at
* fast. Its Vgs sets S at 0.52 V at tt, 0.58 V at slow (0.16 V under the drains) and 0.47 V at
* fast, where the sink is at the edge of saturation. W 3 holds S there, as a wider device has
* the lower threshold.
XBI  GO  S   VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBL  GO  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dominant pole at GO, 1.78 pF, scaled with the booster's gm: the loop crosses near 75 kHz at
* tt, below the pin's pole gm_cg / C_S (about 150 kHz with 5 pF on the pin)
XCC  GO  VSS sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8
.ends ca_in
