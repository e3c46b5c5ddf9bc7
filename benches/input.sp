capwidth input: loop gain and phase margin of the regulated common-gate inputs (ca_in)
* ---------------------------------------------------------------------------------------------
* input.sp  input loop margin with the sensor and 1 pF pins
* ---------------------------------------------------------------------------------------------
* One ca_in per sensor pin, each loop opened in its GO-GI wire by a Middlebrook double injection
* (voltage, then current; T = (Tv Ti - 1) / (Tv + Ti + 2)), DC closed. X carries CX = 0.48 pF,
* the self-test CXT = 0.29 pF and the sensor's largest current into the pin (lowest common-gate
* current); R carries CR and CRT = 0.19 pF each. Each pin has 1 pF. pm_deg is the lower of the two.
*
* The largest current into X flows while VS rises, in phase A (CK = 1, SIM = 1), so the drains
* are loaded as ca loads them there: X through MODn onto DP, which also takes IM, and R onto DN.
* The bias lines and the drain loads are copies of ca.spice, and IB_CA comes from the bias cell,
* so both follow the corner, temperature and supply as in the IP.
.param vdd=1.8
.options num_threads=1
* Schematic figure: the extracted ca_core has no GO-GI wire to open, so ca_in comes from spice/.
.include ../spice/ca_in.spice
vdd  vdd  0 {vdd}
vvs  vs   0 0.85
vck  ck   0 {vdd}
vckb ckb  0 0
vsim sim  0 {vdd}
vsimb simb 0 0

* IM sink and the output common mode (0.64 to 0.71 V in ca_core over the corners)
iim  im   0 10n
voutp outp 0 0.67
voutn outn 0 0.67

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
* Inputs
* =============================================================================================

* X
cx   vs  inx 0.48p
cxt  vs  inx 0.29p
cpx  inx 0   1p
iinx 0   inx 11.5n
xinx vdd 0 inx dx ax bx vbs vbr vbp ca_in
vprx ax bx dc 0 ac 1
iprx 0  ax dc 0 ac 0

* R
cr   vs  inr 0.19p
crt  vs  inr 0.19p
cpr  inr 0   1p
xinr vdd 0 inr dr ar br vbs vbr vbp ca_in
vprr ar br dc 0 ac 1
iprr 0  ar dc 0 ac 0

* =============================================================================================
* Drain loads: ca's MODn, IM switches and PMOS mirrors, copied whole
* =============================================================================================

* MODn
XMXP dx ck  dp 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN dr ck  dn 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXN dx ckb dn 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP dr ckb dp 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IM at the diodes
XIMP  imc  sim  dp   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMN  imc  simb dn   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMC  imc  vbim im   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIMS vbim vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIM1 vbim vbim bim1 0   sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIM2 bim1 bim1 0    0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror units
XMP1a mp1   dp mp1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1b mp1_1 dp mp1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1c mp1_2 dp mp1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1d mp1_3 dp vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2a mp2   dp mp2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2b mp2_1 dp mp2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2c mp2_2 dp mp2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2d mp2_3 dp vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3a mp3   dn mp3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3b mp3_1 dn mp3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3c mp3_2 dn mp3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3d mp3_3 dn vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4a mp4   dn mp4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4b mp4_1 dn mp4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4c mp4_2 dn mp4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4d mp4_3 dn vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* swap switches
XWP1D mp1 ckb dsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP2O mp2 ckb osp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP1O mp1 ck  osp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP2D mp2 ck  dsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3D mp3 ckb dsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4O mp4 ckb osn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3O mp3 ck  osn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4D mp4 ck  dsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascodes
XMCDP dp   vpc dsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOP outn vpc osp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCDN dn   vpc dsn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCON outp vpc osn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
print v(inx) v(inr) v(ax) v(ar) v(dx) v(dr) v(ibca) v(vbp)

* voltage injection
ac dec 20 10 100meg
let tvx = -v(ax)/v(bx)
let tvr = -v(ar)/v(br)
set p1 = $curplot

* current injection
alter vprx acmag=0
alter vprr acmag=0
alter iprx acmag=1
alter iprr acmag=1
ac dec 20 10 100meg
let tix = 1/i(vprx) - 1
let tir = 1/i(vprr) - 1
let tvx2 = {$p1}.tvx
let tvr2 = {$p1}.tvr
let tx = (tvx2*tix - 1)/(tvx2 + tix + 2)
let tr = (tvr2*tir - 1)/(tvr2 + tir + 2)
let magx = db(tx)
let magr = db(tr)
let phx = 180*cph(tx)/pi
let phr = 180*cph(tr)/pi
meas ac gdc_x find magx at=10
meas ac gdc_r find magr at=10
meas ac fu_x when magx=0
meas ac fu_r when magr=0
meas ac phu_x find phx when magx=0
meas ac phu_r find phr when magr=0
let pm_x = 180+phu_x
let pm_r = 180+phu_r
let pm_deg = pm_x
if pm_r < pm_x
  let pm_deg = pm_r
end
print gdc_x gdc_r fu_x fu_r pm_x pm_r pm_deg
.endc
.end
