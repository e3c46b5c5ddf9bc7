* ---------------------------------------------------------------------------------------------
* ca.spice  fully differential current amplifier, gain 1/2
* ---------------------------------------------------------------------------------------------

.subckt ca VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN

* =============================================================================================
* Bias
* =============================================================================================

* IB_CA diode, two 50 nA units
XBD1a IB_CA IB_CA bd1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD1b bd1a  IB_CA bd1b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD1c bd1b  IB_CA VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2a IB_CA IB_CA bd2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2b bd2a  IB_CA bd2b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2c bd2b  IB_CA VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP, 12.5 nA PMOS units
XBPa VBP  IB_CA bpa  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPb bpa  IB_CA bpb  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPc bpb  IB_CA VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPC, PMOS cascode gate: about 0.5 V across the mirror units
XPCa VPC IB_CA pca VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCb pca IB_CA pcb VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCc pcb IB_CA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC1 VPC VPC pc1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPC2 pc1 VPC pc2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPC3 pc2 VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VNC, NMOS cascode gate: about 0.3 V across the sinks
XNCs VNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC1 VNC VNC nc1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC2 nc1 VNC nc2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC3 nc2 VNC nc3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNC4 nc3 VNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VBR and VBS, the inputs' return and sink lines, 100 nA each
* The sinks carry about 1.75 times this (W 1.6 against W 1, with the narrow-width shift) and
* the returns 1.2 times, so Is is about 55 nA. Both come from one current, so Is holds its
* ratio over the corners.
XBRN1a VBR   IB_CA brn1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN1b brn1_1 IB_CA brn1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN1c brn1_2 IB_CA VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN2a VBR   IB_CA brn2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN2b brn2_1 IB_CA brn2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN2c brn2_2 IB_CA VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRPa VBR   VBR   brp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPb brp_1 VBR   brp_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPc brp_2 VBR   brp_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPd brp_3 VBR   brp_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBRPe brp_4 VBR   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPa VBS   VBR   bsp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPb bsp_1 VBR   bsp_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPc bsp_2 VBR   bsp_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPd bsp_3 VBR   bsp_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSPe bsp_4 VBR   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=17 ad=0.44 as=0.44 pd=3.58 ps=3.58
XBSNa VBS   VBS   bsn_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNb bsn_1 VBS   bsn_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNc bsn_2 VBS   bsn_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNd bsn_3 VBS   bsn_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNe bsn_4 VBS   bsn_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNf bsn_5 VBS   bsn_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNg bsn_6 VBS   bsn_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSNh bsn_7 VBS   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* =============================================================================================
* Regulated inputs and MODn
* =============================================================================================

XINX VDD VSS INX dx gox gox VBS VBR VBP ca_in
XINR VDD VSS INR dr gor gor VBS VBR VBP ca_in

* MODn at the drains, low-Vt: the drains sit near 0.65 V at slow
XMXP dx CK  DP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN dr CK  DN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXN dx CKB DN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP dr CKB DP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* =============================================================================================
* IM at the mirror diodes
* =============================================================================================

* IM steps at OUT's fall, mid-period. Entering after the common-gate devices, none of its charge
* is held by an input loop at the next CK edge. The cascode holds the IM port at 0.40 to 0.56 V.
XIMP imc  SIM  DP   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMN imc  SIMB DN   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMC imc  VBIM IM   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIMS VBIM VBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIM1 VBIM VBIM bim1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIM2 bim1 bim1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* =============================================================================================
* PMOS mirrors, swapped at CK
* =============================================================================================

* units of 216 um2 at Vov about 0.2 V: a larger overdrive would leave the common-gate device
* no headroom at slow
XMP1a mp1   DP    mp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1b mp1_1 DP    mp1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1c mp1_2 DP    mp1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1d mp1_3 DP    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2a mp2   DP    mp2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2b mp2_1 DP    mp2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2c mp2_2 DP    mp2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2d mp2_3 DP    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3a mp3   DN    mp3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3b mp3_1 DN    mp3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3c mp3_2 DN    mp3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3d mp3_3 DN    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4a mp4   DN    mp4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4b mp4_1 DN    mp4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4c mp4_2 DN    mp4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4d mp4_3 DN    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* swap switches: CK = 1 makes XMP1 and XMP3 the diodes
XWP1D mp1 CKB dsp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP2O mp2 CKB osp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP1O mp1 CK  osp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP2D mp2 CK  dsp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3D mp3 CKB dsn VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4O mp4 CKB osn VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP3O mp3 CK  osn VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWP4D mp4 CK  dsn VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascodes
XMCDP DP   VPC dsp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOP OUTN VPC osp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCDN DN   VPC dsn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCON OUTP VPC osn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* =============================================================================================
* dI and Iped on the output side
* =============================================================================================

* osp feeds OUTN, so a current sunk there makes vd rise
XDIP IDI  CKB osp  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDIN IDI  CK  osn  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDP IPED CKB osp  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDD IPED CK  dump VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* always off: gives osn the junction that XPDP gives osp
XPDN dump VDD osn  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump node, a replica of osp: 50 nA into a cascode on VPC
* The pdac's drain then moves by only a few mV when Iped changes node, which keeps its charge
* off CI.
XDS1 dump VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS2 dump VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS3 dump VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS4 dump VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC  VSS  VPC dump VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* =============================================================================================
* Output sinks, swapped at CK
* =============================================================================================

XMS1a ms1   VCMFB ms1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1b ms1_1 VCMFB ms1_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1c ms1_2 VCMFB VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2a ms2   VCMFB ms2_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2b ms2_1 VCMFB ms2_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2c ms2_2 VCMFB VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

XWS1P ms1 CK  yp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWS2N ms2 CK  yn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWS1N ms1 CKB yn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWS2P ms2 CKB yp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XNCOP OUTP VNC yp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCON OUTN VNC yn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* =============================================================================================
* Equalising switch
* =============================================================================================

* L = 1 for low leakage
XEQN OUTP EQ  OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEQP OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ca
