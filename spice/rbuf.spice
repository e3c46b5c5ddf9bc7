* ---------------------------------------------------------------------------------------------
* rbuf.spice  the ramp's buffer OTA
* ---------------------------------------------------------------------------------------------

.subckt rbuf VDD VSS INP INN OUT IB

* ---- bias ----
XMNB  IB  IB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; IB's diode, reference unit (100 nA); 2 um wide, clear of the narrow-width shift
XMNC  vcp IB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; 50 nA into the cascode bias diode
XMPCB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long diode: VCP leaves the mirror devices about 0.15 V

* ---- input pair and tail ----
* gm1 = 38 uS for a 3.2 MHz crossing into about 1.9 pF, so a follower lag under 50 ns
XMT  tail IB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; tail, 24 x IB: 2.4 uA at the low end of the swing, 2.9 uA at the top (DIBL)
XM1  c1  INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; input: W/L 60, weak inversion for gm/I near 1/(n Vt)
XM2  c2  INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; input, its twin

XM1C d1  vgc c1  VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; input cascode: lifts the gain to about 60 dB
XM2C OUT vgc c2  VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; input cascode, output side
* the cascodes' gate rides on the tail: VGC = tail + Vgs(MX), MX at about 100 times M1's current
* density, so M1/M2 keep about 0.13 V across them at any input level (bootstrapped cascode)
XMPX vgc vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; copy of the cascode-bias diode: 50 nA into MX
XMX  vgc vgc tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; level shift diode, W/L 1/48, 50 nA against 1.5 uA at W/L 60: Vgs about 0.13 V above M1's

* ---- cascoded PMOS mirror load ----
XM3  p1  d1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; mirror, 1.5 uA in weak inversion: a small Vgs leaves room for the input at the top
XM4  p2  d1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; mirror, output side
XM5  d1  vcp p1  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode, wide for a small Vgs
XM6  OUT vcp p2  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode, output side

.ends rbuf
