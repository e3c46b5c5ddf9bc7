* ---------------------------------------------------------------------------------------------
* cmfb.spice  common-mode feedback of ca, gate sensing
* ---------------------------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN IB_CMFB VCMFB

* =============================================================================================
* Bias and reference
* =============================================================================================

* tails 100 nA, Vdsat about 0.1 V
XT0 IB_CMFB IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTA ta      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB tb      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR rp      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF, about 0.75 V at tt
XRP rp   rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM VREF rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD1 VREF VREF rd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2 rd1  VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Sensing pairs and fold
* =============================================================================================

* The pair transfer is odd, so vd alone adds nothing to the sensed common mode.
* Vov about 0.2 V at 50 nA
XA1 cmi  OUTP ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA2 VDD  VREF ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB1 cmi  OUTN tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB2 VDD  VREF tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* fold, 0.7 of cmi into the VCMFB diode
XCD cmi   cmi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM VCMFB cmi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.2  as=0.2  pd=1.98 ps=1.98

* VCMFB diode, two units, equal to one output sink of ca
XV1a VCMFB VCMFB v1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1b v1a   VCMFB v1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1c v1b   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2a VCMFB VCMFB v2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2b v2a   VCMFB v2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2c v2b   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Compensation
* =============================================================================================

* 1.8 pF on each output against ca's sink gate line (about 2 pF, the second pole) puts the
* crossing near 20 to 35 kHz
XCCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cmfb
