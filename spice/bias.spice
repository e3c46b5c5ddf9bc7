* bias -- capwidth's current reference
*
* A beta-multiplier (self-biased, weak-inversion PTAT) reference with its start-up, and five
* cascoded PMOS outputs of about 100 nA each, sourced into the users' NMOS diodes.
*
* Ports: VDD VSS IB_RAMP IB_BUF IB_CA IB_CMFB IB_CMP
*   IB_*  : about 100 nA each, sourced (flows out of the port) into an NMOS diode of the user;
*           the port may sit anywhere from 0.3 V to 0.8 V (the cascode keeps the copy flat).
*
* Designed for: VDD 1.62 to 1.98 V, -40 to 85 C; Iref about 100 nA at tt, PTAT-like;
* total <= 3 uA; starts from VDD = 0 V at every corner (bench benches/startup.sp).
*
* Core: MN1 (one unit) and MN2 (eight units, K = 8) share their gate; R1 in MN2's source sets
*   Iref = n Vt ln(K) / R1. The PMOS mirror MP1/MP2 is 1:1 and long, so its VDS difference
*   costs little; the reference current cancels in the pulse width, so its value is not trimmed.
* Start-up: SU is pulled up by a long, always-on PMOS (a few tens of nA) and pulled down by a
*   copy of the core's NMOS current; with the core off SU is high and MST pulls the PMOS gate
*   line low, which starts the loop; with the core on MNSD wins and MST is off.
* Cascode bias: VPC = VDD - |Vgs| of a long PMOS diode carrying a copy of Iref, low enough that
*   each output's mirror device keeps about 0.15 V across it.
*
* No departure from doc/blocks.md.

.subckt bias VDD VSS IB_RAMP IB_BUF IB_CA IB_CMFB IB_CMP

* ---- core: PMOS 1:1 mirror (long for low channel-length error) ----
XMP1 vp  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; diode of the degenerated branch
XMP2 vn  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1:1 copy into MN1

* ---- core: NMOS pair, K = 8, each unit its own instance (weak inversion at 100 nA) ----
XMN1  vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit: W/L 2, weak inversion
XMN2a vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 1 of 8
XMN2b vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 2
XMN2c vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 3
XMN2d vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 4
XMN2e vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 5
XMN2f vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 6
XMN2g vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 7
XMN2h vp vn nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K unit 8

* ---- R1 about 0.73 MOhm = n Vt ln 8 / 100 nA: four segments of 0.35 x 178 um high-resistance poly ----
XR1a nr  r1a VSS sky130_fd_pr__res_high_po w=0.35 l=178   ; R1 segment 1 of 4
XR1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=178   ; R1 segment 2
XR1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=178   ; R1 segment 3
XR1d r1c VSS VSS sky130_fd_pr__res_high_po w=0.35 l=178   ; R1 segment 4

* ---- start-up ----
XMSUa su  VSS sua VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; always-on pull-up, tens of nA: standard-Vt, two
XMSUb sua VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; of the longest length in series (L = 40 um)
XMSD  su  vn  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 4 x MN1: sinks 400 nA when the core runs, pulls SU low
XMST  vp  su  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; start device: pulls the PMOS gate line down while SU is high

* ---- cascode bias for the outputs ----
XMNC  vpc vn  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; copy of Iref for the cascode bias
XMPC  vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long diode: VPC = VDD - |Vgs| about 0.2 V below the mirrors' gate

* ---- five outputs: mirror device + cascode, one pair a port ----
XMO1 o1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of MP1, 100 nA
XMC1 IB_RAMP vpc o1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode: flat from 0.3 to 0.8 V
XMO2 o2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of MP1, 100 nA
XMC2 IB_BUF vpc o2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode
XMO3 o3 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of MP1, 100 nA
XMC3 IB_CA vpc o3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; cascode
XMO4 o4 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of MP1, 100 nA
XMC4 IB_CMFB vpc o4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XMO5 o5 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of MP1, 100 nA
XMC5 IB_CMP vpc o5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode

.ends bias
