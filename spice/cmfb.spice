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

* tails 400 nA, long for output resistance: a tail that follows its pair's common mode
* adds an even-order term that moves the sensed common mode at the ends of the swing
XT0 IB_CMFB IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTA ta      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTB tb      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTR rp      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VREF, about 0.75 V at tt
XRP rp   rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM VREF rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD1 VREF VREF rd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2 rd1  VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Sensing pairs and fold
* =============================================================================================

* Vov about 0.37 V at 200 nA: full switching near +-0.5 V a side
XA1 cmi  OUTP ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA2 VDD  VREF ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB1 cmi  OUTN tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB2 VDD  VREF tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 350 nA fixed, 50 nA in the diode at balance
XCF cmi   rp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=4 ad=1.02 as=1.02 pd=7.58 ps=7.58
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
