* ---------------------------------------------------------------------------------------------
* bias.spice  current reference with start-up
* ---------------------------------------------------------------------------------------------

.subckt bias VDD VSS IB_RAMP IB_BUF IB_CA IB_CMFB IB_CMP

* ---- core PMOS mirror, 1:1 ----
XMP1 vp  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; diode of the degenerated branch
XMP2 vn  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1:1 copy into MN1

* ---- core NMOS pair ----
XMN1  vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit: W/L 2, weak inversion
XMN2a vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K = 8, one unit an instance
XMN2b vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2c vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2d vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2e vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2f vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2g vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2h vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- R1 ----
* about 0.73 MOhm = n Vt ln 8 / 100 nA
XR1a nr  r1a VSS sky130_fd_pr__res_high_po w=0.35 l=178   ; R1 segment 1 of 4
XR1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=178
XR1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=178
XR1d r1c VSS VSS sky130_fd_pr__res_high_po w=0.35 l=178

* ---- start-up ----
XMSUa su  VSS sua VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; always-on pull-up, tens of nA: standard-Vt, two
XMSUb sua VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; of the longest length in series (L = 40 um)
XMSD  su  vn  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 4 x MN1: sinks 400 nA when the core runs, pulls SU low
XMST  vp  su  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; start device: pulls the PMOS gate line down while SU is high

* ---- cascode bias for the outputs ----
XMNC  vpc vn  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; copy of Iref for the cascode bias
XMPC  vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long diode: VPC = VDD - |Vgs| about 0.2 V below the mirrors' gate

* ---- outputs ----
XMO1 o1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of MP1, 100 nA
XMC1 IB_RAMP vpc o1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode: flat from 0.3 to 0.8 V
XMO2 o2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 IB_BUF vpc o2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3 o3 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 IB_CA vpc o3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4 o4 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 IB_CMFB vpc o4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5 o5 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 IB_CMP vpc o5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
