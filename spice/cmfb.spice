* ---------------------------------------------------------------------------------------------
* cmfb.spice  common-mode feedback of ca, gate sensing
* ---------------------------------------------------------------------------------------------
* Two NMOS pairs, OUTP against VREF and OUTN against VREF, join their sensing drains at cmi.
* The pair transfer is odd, so vd alone adds nothing to the sensed common mode. A fixed PMOS
* source carries most of the standing current at cmi, so the VCMFB diode sees the pairs' whole
* signal at about 50 nA, the sinks' own current. A common-mode rise raises VCMFB.
* XFFP and XFFN couple the outputs straight onto VCMFB. Their zero cancels the pole of the sink
* gate line (about 2 pF), which limited the margin once the pairs' gm was raised.

.subckt cmfb VDD VSS OUTP OUTN IB_CMFB VCMFB

* =============================================================================================
* Bias and reference
* =============================================================================================

* tails 300 nA, Vdsat about 0.1 V
XT0 IB_CMFB IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
XTA ta      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTB tb      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTR rp      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58

* VREF, about 0.75 V at tt
XRP rp   rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM VREF rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD1 VREF VREF rd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2 rd1  VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Sensing pairs and fold
* =============================================================================================

* Vov about 0.28 V at 150 nA: full switching near +-0.4 V a side
XA1 cmi  OUTP ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=20 ad=0.22 as=0.22 pd=2.08 ps=2.08
XA2 VDD  VREF ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=20 ad=0.22 as=0.22 pd=2.08 ps=2.08
XB1 cmi  OUTN tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=20 ad=0.22 as=0.22 pd=2.08 ps=2.08
XB2 VDD  VREF tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=20 ad=0.22 as=0.22 pd=2.08 ps=2.08

* 250 nA fixed, 50 nA in the diode at balance
XCF cmi   rp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
XCD cmi   cmi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM VCMFB cmi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMFB diode, the size of one output sink of ca
XV1a VCMFB VCMFB v1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1b v1a   VCMFB v1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1c v1b   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2a VCMFB VCMFB v2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2b v2a   VCMFB v2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2c v2b   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Compensation
* =============================================================================================

XCCP OUTP VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN OUTN VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XFFP OUTP VCMFB sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XFFN OUTN VCMFB sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends cmfb
