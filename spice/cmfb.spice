* cmfb: continuous-time common-mode feedback of the current amplifier, gate sensing.
*
* Ports (doc/blocks.md): VDD VSS OUTP OUTN IB_CMFB VCMFB
*   OUTP/OUTN  the amplifier's outputs (sensed on gates only: no resistor across CI)
*   IB_CMFB    100 nA sourced in by bias, received in an NMOS diode
*   VCMFB      gate line of ca's output sinks: this cell's NMOS diode drives it
* Function: two NMOS pairs, OUTP against VREF and OUTN against VREF, each on its own 100 nA
*   tail; the drains of the OUTP and OUTN devices are joined, folded by a PMOS mirror into
*   the VCMFB diode (the unit of ca's output sinks). A common-mode rise raises VCMFB and the
*   sinks pull the outputs down. The pair transfer is odd, so a purely differential vd adds
*   nothing to the sensed common mode while neither pair is switched off: the sensing stays
*   linear over +-200 mV a side (pairs at Vov about 0.2 V, switching at about +-0.3 V).
*   VREF, the output common mode, is the Vgs of a long NMOS diode fed from the bias:
*   about 0.8 V, inside the output range 0.5 V .. VDD - 0.5 V at 1.62 V.
*   MIM caps of 0.4 pF from each output to VSS make the outputs the dominant pole of the
*   common-mode loop (ca's large sink devices put a pole near 300 kHz on VCMFB). They do
*   not set the pulse width (tau is set by charge balance, not by the CI value).
* Designed for: PM >= 60 deg at both ends of the vd swing, 0.3 uA from VDD, 100 nA in.
* Departure from the plan: the plan's port VCM is replaced by an internal reference made
*   from IB_CMFB (doc/blocks.md's port list).

.subckt cmfb VDD VSS OUTP OUTN IB_CMFB VCMFB
* bias diode and tails: W 4 / L 4, moderate inversion, Vdsat about 0.1 V so that the tails
* stay saturated with the pair sources near 0.25 V
XT0 IB_CMFB IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTA ta      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB tb      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR rp      IB_CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference: 100 nA folded by a PMOS mirror into a long NMOS diode -> VREF about 0.8 V
XRP rp   rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM VREF rp   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD1 VREF VREF rd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2 rd1  VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sensing pairs: low-Vt, W 0.5 / L 20: Vov about 0.2 V at 50 nA (linear range), the source
* near 0.3 V leaves the tail room at 1.62 V
XA1 cmi  OUTP ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA2 VDD  VREF ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB1 cmi  OUTN tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB2 VDD  VREF tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* fold: PMOS diode (100 nA at balance) and a copy of 0.7 into the VCMFB diode, so that the
* balance point carries about 70 nA a side in ca's sinks; short L keeps this node fast
XCD cmi   cmi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM VCMFB cmi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 ad=0.2  as=0.2  pd=1.98 ps=1.98

* VCMFB diode: two units of 3 x (W 1 / L 20) in series, as each side's sinks in ca
XV1a VCMFB VCMFB v1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1b v1a   VCMFB v1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1c v1b   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2a VCMFB VCMFB v2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2b v2a   VCMFB v2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2c v2b   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode compensation, 14 x 14 um MIM (0.39 pF) from each output to VSS
XCCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends cmfb
