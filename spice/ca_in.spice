* ---------------------------------------------------------------------------------------------
* ca_in.spice  regulated common-gate input of ca
* ---------------------------------------------------------------------------------------------

.subckt ca_in VDD VSS S D GO GI VBS VBR VBP

* bias sink, 175 nA at Vov about 0.42 V
* The overdrive is as high as the headroom under S allows, to keep its gm and white noise low.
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
* GI is a port only so that the input bench can open the GO-GI wire. ca joins them.
XCG  D   GI  S   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* booster, five VBP units (62.5 nA at tt)
* Its voltage noise moves charge through the pin at each CK edge, so it runs at five units.
* Its Vgs sets S at 0.52 V at tt, 0.58 V at slow and 0.47 V at fast, where the sink is at the
* edge of saturation. W is kept at 3 because a wider device has the lower threshold.
XBI  GO  S   VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBL  GO  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dominant pole at GO, 1.78 pF
* The loop crosses near 75 kHz at tt, below the pin's pole gm_cg / C_S (about 150 kHz with 5 pF
* on the pin).
XCC  GO  VSS sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8
.ends ca_in
