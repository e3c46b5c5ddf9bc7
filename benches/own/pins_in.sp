capwidth pins_in: regulated input loop with 0 and 5 pF on the pin
* ---------------------------------------------------------------------------------------------
* pins_in.sp  input loop margin and settling against pin load
* ---------------------------------------------------------------------------------------------
* Two inputs X0 and X5, each pin with CX = 0.48 pF, the self-test CXT = 0.29 pF, and 0 or 5 pF.
* Loop gain by a Middlebrook double injection in the GO-GI wire. Settling: VS steps its slope at
* each half period, and the common-gate drain current must stay within 1 % of the step from ts_*
* after the edge (a failed measure fails the bench).
*
* The slope turns down at 75 us, which is a CK fall in the IP, so each drain is loaded as ca
* loads X's drain in phase B (CK = 0, SIM = 1): through MODn onto DN, with IM on the other
* diode. The bias lines and the drain loads are copies of ca.spice, and IB_CA comes from the
* bias cell, so both follow the corner, temperature and supply as in the IP.
.param vdd=1.8
.options num_threads=1
* Schematic figure: ca_in comes from spice/, as the extracted ca_core has no single input to load.
.include ../../spice/ca_in.spice
vdd  vdd  0 {vdd}
vck  ck   0 0
vckb ckb  0 {vdd}

* output common mode (0.64 to 0.71 V in ca_core over the corners)
voutp outp 0 0.67

* =============================================================================================
* Bias cell, and ca's Bias section copied whole
* =============================================================================================

xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr  ibr  0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb  ibb  0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlm ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk  ibk  0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_CA diode
XBD1a ibca ibca bd1a 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD1b bd1a ibca bd1b 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD1c bd1b ibca 0    0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2a ibca ibca bd2a 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2b bd2a ibca bd2b 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2c bd2b ibca 0    0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP
XBPa vbp ibca bpa 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPb bpa ibca bpb 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPc bpb ibca 0   0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 vbp vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 vbp vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 vbp vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 vbp vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPC
XPCa vpc ibca pca 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCb pca ibca pcb 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCc pcb ibca 0   0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC1 vpc vpc  pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPC2 pc1 vpc  pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPC3 pc2 vpc  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VNC
XNCs vnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC1 vnc vnc nc1 0   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC2 nc1 vnc nc2 0   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC3 nc2 vnc nc3 0   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC4 nc3 vnc 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VBR and VBS
XBRN1a vbr    ibca brn1_1 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN1b brn1_1 ibca brn1_2 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN1c brn1_2 ibca 0      0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN2a vbr    ibca brn2_1 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN2b brn2_1 ibca brn2_2 0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN2c brn2_2 ibca 0      0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRPa  vbr    vbr  brp_1  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPb  brp_1  vbr  brp_2  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPc  brp_2  vbr  brp_3  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPd  brp_3  vbr  brp_4  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPe  brp_4  vbr  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPa  vbs    vbr  bsp_1  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPb  bsp_1  vbr  bsp_2  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPc  bsp_2  vbr  bsp_3  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPd  bsp_3  vbr  bsp_4  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPe  bsp_4  vbr  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSNa  vbs    vbs  bsn_1  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNb  bsn_1  vbs  bsn_2  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNc  bsn_2  vbs  bsn_3  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNd  bsn_3  vbs  bsn_4  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNe  bsn_4  vbs  bsn_5  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNf  bsn_5  vbs  bsn_6  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNg  bsn_6  vbs  bsn_7  0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNh  bsn_7  vbs  0      0   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Sensor and inputs
* =============================================================================================

* sensor drive: 0.6 V triangle through 2 kOhm
vtri trid 0 pwl(0 0.61 25u 1.21 50u 0.61 75u 1.21 100u 0.61)
rtri trid vs 2k
cvs  vs   0 1p

* input with 0 pF on the pin
cx0  vs s0 0.48p
cxt0 vs s0 0.29p
x0   vdd 0 s0 d0 a0 b0 vbs vbr vbp ca_in
vp0  a0 b0 dc 0 ac 1
ip0  0  a0 dc 0 ac 0
vm0  d0 dd0 0

* input with 5 pF on the pin
cx5  vs s5 0.48p
cxt5 vs s5 0.29p
cp5  s5 0  5p
x5   vdd 0 s5 d5 a5 b5 vbs vbr vbp ca_in
vp5  a5 b5 dc 0 ac 1
ip5  0  a5 dc 0 ac 0
vm5  d5 dd5 0

* =============================================================================================
* Drain loads: ca's MODn and the DN half of its PMOS mirrors, one copy per input
* =============================================================================================

* 0 pF input: MODn onto its DN, the off switch onto the other input's diode
XMXN0   dd0      ckb  dn0      0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP0   dd0      ck   dn5      0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 0 pF input: mirror units, XMP4 the diode
XMP3a0  mp3_0    dn0  mp3_0_1  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3b0  mp3_0_1  dn0  mp3_0_2  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3c0  mp3_0_2  dn0  mp3_0_3  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3d0  mp3_0_3  dn0  vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4a0  mp4_0    dn0  mp4_0_1  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4b0  mp4_0_1  dn0  mp4_0_2  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4c0  mp4_0_2  dn0  mp4_0_3  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4d0  mp4_0_3  dn0  vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 0 pF input: swap switches and cascodes
XWP3D0  mp3_0    ckb  dsn0     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4O0  mp4_0    ckb  osn0     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3O0  mp3_0    ck   osn0     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4D0  mp4_0    ck   dsn0     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCDN0  dn0      vpc  dsn0     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCON0  outp     vpc  osn0     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 5 pF input: MODn onto its DN, the off switch onto the other input's diode
XMXN5   dd5      ckb  dn5      0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP5   dd5      ck   dn0      0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 5 pF input: mirror units, XMP4 the diode
XMP3a5  mp3_5    dn5  mp3_5_1  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3b5  mp3_5_1  dn5  mp3_5_2  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3c5  mp3_5_2  dn5  mp3_5_3  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3d5  mp3_5_3  dn5  vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4a5  mp4_5    dn5  mp4_5_1  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4b5  mp4_5_1  dn5  mp4_5_2  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4c5  mp4_5_2  dn5  mp4_5_3  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4d5  mp4_5_3  dn5  vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 5 pF input: swap switches and cascodes
XWP3D5  mp3_5    ckb  dsn5     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4O5  mp4_5    ckb  osn5     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3O5  mp3_5    ck   osn5     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4D5  mp4_5    ck   dsn5     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCDN5  dn5      vpc  dsn5     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCON5  outp     vpc  osn5     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
print v(s0) v(s5) v(d0) v(d5) v(a0) v(ibca)

* loop gain, voltage then current injection
ac dec 20 10 100meg
let tv0 = -v(a0)/v(b0)
let tv5 = -v(a5)/v(b5)
set p1 = $curplot
alter vp0 acmag=0
alter vp5 acmag=0
alter ip0 acmag=1
alter ip5 acmag=1
ac dec 20 10 100meg
let ti0 = 1/i(vp0) - 1
let ti5 = 1/i(vp5) - 1
let tva = {$p1}.tv0
let tvb = {$p1}.tv5
let t0 = (tva*ti0 - 1)/(tva + ti0 + 2)
let t5 = (tvb*ti5 - 1)/(tvb + ti5 + 2)
let m0 = db(t0)
let m5 = db(t5)
let ph0 = 180*cph(t0)/pi
let ph5 = 180*cph(t5)/pi
meas ac fu_0 when m0=0
meas ac fu_5 when m5=0
meas ac phu_0 find ph0 when m0=0
meas ac phu_5 find ph5 when m5=0
let pm_0 = 180+phu_0
let pm_5 = 180+phu_5
let pm_deg = pm_0
if pm_5 < pm_0
  let pm_deg = pm_5
end
print fu_0 fu_5 pm_0 pm_5 pm_deg

* settling after the slope reversal at 75 us
alter ip0 acmag=0
alter ip5 acmag=0
tran 20n 100u
let id0 = i(vm0)
let id5 = i(vm5)
meas tran f0 find id0 at=99.9u
meas tran f5 find id5 at=99.9u
meas tran p0 find id0 at=74.9u
meas tran p5 find id5 at=74.9u
let band0 = 0.01*abs(p0 - f0)
let band5 = 0.01*abs(p5 - f5)
let e0 = abs(id0 - f0) - band0
let e5 = abs(id5 - f5) - band5
meas tran c0 when e0=0 fall=last from=75u to=99.5u
meas tran c5 when e5=0 fall=last from=75u to=99.5u
let ts0_us = (c0 - 75u)*1e6
let ts5_us = (c5 - 75u)*1e6
let ts_us = ts0_us
if ts5_us > ts0_us
  let ts_us = ts5_us
end
print ts0_us ts5_us ts_us
.endc
.end
