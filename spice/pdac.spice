* ---------------------------------------------------------------------------------------------
* pdac.spice  5-bit pedestal DAC on mdac's IM-unit line
* ---------------------------------------------------------------------------------------------

.subckt pdac VDD VSS IMU OT0 OT1 OT2 OT3 OT4 IPED

* ---- set F: 2 fixed units ----
XPF_0_0 YPF IMU SF_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61  ; unit: four 1.015/4 and three 1.015/9 in series, 0.0210 IM
XPF_0_1 SF_0_1 IMU SF_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_0_2 SF_0_2 IMU SF_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_0_3 SF_0_3 IMU SF_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_0_4 SF_0_4 IMU SF_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_0_5 SF_0_5 IMU SF_0_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_0_6 SF_0_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_0 YPF IMU SF_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_1 SF_1_1 IMU SF_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_2 SF_1_2 IMU SF_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_3 SF_1_3 IMU SF_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_4 SF_1_4 IMU SF_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_5 SF_1_5 IMU SF_1_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XPF_1_6 SF_1_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XCPF IPED IMU YPF VSS sky130_fd_pr__nfet_01v8_lvt w=1.645 l=6 ad=0.4771 as=0.4771 pd=3.87 ps=3.87  ; set cascode, W/L 4 x the set's, as in mdac
* ---- set 0: 1 unit(s), on while OT0 = 1 ----
XP0_0_0 YP0 IMU S0_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP0_0_1 S0_0_1 IMU S0_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP0_0_2 S0_0_2 IMU S0_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP0_0_3 S0_0_3 IMU S0_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP0_0_4 S0_0_4 IMU S0_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP0_0_5 S0_0_5 IMU S0_0_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP0_0_6 S0_0_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XCP0 ZP0 IMU YP0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.83 l=6 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
XSP0 IPED OT0 WP0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set switch, upper half: std Vt, L = 1
XSQ0 WP0 OT0 ZP0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; lower half: when off, the middle node rises and the upper half sees Vgs < 0
* ---- set 1: 2 unit(s), on while OT1 = 1 ----
XP1_0_0 YP1 IMU S1_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_0_1 S1_0_1 IMU S1_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_0_2 S1_0_2 IMU S1_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_0_3 S1_0_3 IMU S1_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_0_4 S1_0_4 IMU S1_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_0_5 S1_0_5 IMU S1_0_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_0_6 S1_0_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_0 YP1 IMU S1_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_1 S1_1_1 IMU S1_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_2 S1_1_2 IMU S1_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_3 S1_1_3 IMU S1_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_4 S1_1_4 IMU S1_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_5 S1_1_5 IMU S1_1_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP1_1_6 S1_1_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XCP1 ZP1 IMU YP1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.645 l=6 ad=0.4771 as=0.4771 pd=3.87 ps=3.87
XSP1 IPED OT1 WP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ1 WP1 OT1 ZP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- set 2: 4 unit(s), on while OT2 = 1 ----
XP2_0_0 YP2 IMU S2_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_0_1 S2_0_1 IMU S2_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_0_2 S2_0_2 IMU S2_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_0_3 S2_0_3 IMU S2_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_0_4 S2_0_4 IMU S2_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_0_5 S2_0_5 IMU S2_0_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_0_6 S2_0_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_0 YP2 IMU S2_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_1 S2_1_1 IMU S2_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_2 S2_1_2 IMU S2_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_3 S2_1_3 IMU S2_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_4 S2_1_4 IMU S2_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_5 S2_1_5 IMU S2_1_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_1_6 S2_1_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_0 YP2 IMU S2_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_1 S2_2_1 IMU S2_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_2 S2_2_2 IMU S2_2_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_3 S2_2_3 IMU S2_2_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_4 S2_2_4 IMU S2_2_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_5 S2_2_5 IMU S2_2_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_2_6 S2_2_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_0 YP2 IMU S2_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_1 S2_3_1 IMU S2_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_2 S2_3_2 IMU S2_3_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_3 S2_3_3 IMU S2_3_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_4 S2_3_4 IMU S2_3_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_5 S2_3_5 IMU S2_3_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP2_3_6 S2_3_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XCP2 ZP2 IMU YP2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.305 l=6 ad=0.9585 as=0.9585 pd=7.19 ps=7.19
XSP2 IPED OT2 WP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ2 WP2 OT2 ZP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- set 3: 8 unit(s), on while OT3 = 1 ----
XP3_0_0 YP3 IMU S3_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_0_1 S3_0_1 IMU S3_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_0_2 S3_0_2 IMU S3_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_0_3 S3_0_3 IMU S3_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_0_4 S3_0_4 IMU S3_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_0_5 S3_0_5 IMU S3_0_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_0_6 S3_0_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_0 YP3 IMU S3_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_1 S3_1_1 IMU S3_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_2 S3_1_2 IMU S3_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_3 S3_1_3 IMU S3_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_4 S3_1_4 IMU S3_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_5 S3_1_5 IMU S3_1_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_1_6 S3_1_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_0 YP3 IMU S3_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_1 S3_2_1 IMU S3_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_2 S3_2_2 IMU S3_2_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_3 S3_2_3 IMU S3_2_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_4 S3_2_4 IMU S3_2_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_5 S3_2_5 IMU S3_2_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_2_6 S3_2_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_0 YP3 IMU S3_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_1 S3_3_1 IMU S3_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_2 S3_3_2 IMU S3_3_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_3 S3_3_3 IMU S3_3_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_4 S3_3_4 IMU S3_3_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_5 S3_3_5 IMU S3_3_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_3_6 S3_3_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_0 YP3 IMU S3_4_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_1 S3_4_1 IMU S3_4_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_2 S3_4_2 IMU S3_4_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_3 S3_4_3 IMU S3_4_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_4 S3_4_4 IMU S3_4_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_5 S3_4_5 IMU S3_4_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_4_6 S3_4_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_0 YP3 IMU S3_5_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_1 S3_5_1 IMU S3_5_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_2 S3_5_2 IMU S3_5_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_3 S3_5_3 IMU S3_5_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_4 S3_5_4 IMU S3_5_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_5 S3_5_5 IMU S3_5_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_5_6 S3_5_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_0 YP3 IMU S3_6_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_1 S3_6_1 IMU S3_6_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_2 S3_6_2 IMU S3_6_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_3 S3_6_3 IMU S3_6_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_4 S3_6_4 IMU S3_6_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_5 S3_6_5 IMU S3_6_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_6_6 S3_6_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_0 YP3 IMU S3_7_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_1 S3_7_1 IMU S3_7_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_2 S3_7_2 IMU S3_7_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_3 S3_7_3 IMU S3_7_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_4 S3_7_4 IMU S3_7_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_5 S3_7_5 IMU S3_7_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP3_7_6 S3_7_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XCP3 ZP3 IMU YP3 VSS sky130_fd_pr__nfet_01v8_lvt w=6.605 l=6 ad=1.9155 as=1.9155 pd=13.79 ps=13.79
XSP3 IPED OT3 WP3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ3 WP3 OT3 ZP3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- set 4: 16 unit(s), on while OT4 = 1 ----
XP4_0_0 YP4 IMU S4_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_0_1 S4_0_1 IMU S4_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_0_2 S4_0_2 IMU S4_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_0_3 S4_0_3 IMU S4_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_0_4 S4_0_4 IMU S4_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_0_5 S4_0_5 IMU S4_0_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_0_6 S4_0_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_0 YP4 IMU S4_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_1 S4_1_1 IMU S4_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_2 S4_1_2 IMU S4_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_3 S4_1_3 IMU S4_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_4 S4_1_4 IMU S4_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_5 S4_1_5 IMU S4_1_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_1_6 S4_1_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_0 YP4 IMU S4_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_1 S4_2_1 IMU S4_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_2 S4_2_2 IMU S4_2_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_3 S4_2_3 IMU S4_2_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_4 S4_2_4 IMU S4_2_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_5 S4_2_5 IMU S4_2_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_2_6 S4_2_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_0 YP4 IMU S4_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_1 S4_3_1 IMU S4_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_2 S4_3_2 IMU S4_3_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_3 S4_3_3 IMU S4_3_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_4 S4_3_4 IMU S4_3_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_5 S4_3_5 IMU S4_3_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_3_6 S4_3_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_0 YP4 IMU S4_4_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_1 S4_4_1 IMU S4_4_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_2 S4_4_2 IMU S4_4_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_3 S4_4_3 IMU S4_4_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_4 S4_4_4 IMU S4_4_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_5 S4_4_5 IMU S4_4_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_4_6 S4_4_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_0 YP4 IMU S4_5_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_1 S4_5_1 IMU S4_5_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_2 S4_5_2 IMU S4_5_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_3 S4_5_3 IMU S4_5_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_4 S4_5_4 IMU S4_5_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_5 S4_5_5 IMU S4_5_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_5_6 S4_5_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_0 YP4 IMU S4_6_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_1 S4_6_1 IMU S4_6_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_2 S4_6_2 IMU S4_6_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_3 S4_6_3 IMU S4_6_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_4 S4_6_4 IMU S4_6_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_5 S4_6_5 IMU S4_6_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_6_6 S4_6_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_0 YP4 IMU S4_7_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_1 S4_7_1 IMU S4_7_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_2 S4_7_2 IMU S4_7_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_3 S4_7_3 IMU S4_7_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_4 S4_7_4 IMU S4_7_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_5 S4_7_5 IMU S4_7_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_7_6 S4_7_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_0 YP4 IMU S4_8_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_1 S4_8_1 IMU S4_8_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_2 S4_8_2 IMU S4_8_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_3 S4_8_3 IMU S4_8_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_4 S4_8_4 IMU S4_8_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_5 S4_8_5 IMU S4_8_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_8_6 S4_8_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_0 YP4 IMU S4_9_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_1 S4_9_1 IMU S4_9_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_2 S4_9_2 IMU S4_9_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_3 S4_9_3 IMU S4_9_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_4 S4_9_4 IMU S4_9_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_5 S4_9_5 IMU S4_9_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_9_6 S4_9_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_0 YP4 IMU S4_10_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_1 S4_10_1 IMU S4_10_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_2 S4_10_2 IMU S4_10_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_3 S4_10_3 IMU S4_10_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_4 S4_10_4 IMU S4_10_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_5 S4_10_5 IMU S4_10_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_10_6 S4_10_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_0 YP4 IMU S4_11_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_1 S4_11_1 IMU S4_11_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_2 S4_11_2 IMU S4_11_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_3 S4_11_3 IMU S4_11_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_4 S4_11_4 IMU S4_11_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_5 S4_11_5 IMU S4_11_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_11_6 S4_11_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_0 YP4 IMU S4_12_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_1 S4_12_1 IMU S4_12_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_2 S4_12_2 IMU S4_12_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_3 S4_12_3 IMU S4_12_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_4 S4_12_4 IMU S4_12_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_5 S4_12_5 IMU S4_12_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_12_6 S4_12_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_0 YP4 IMU S4_13_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_1 S4_13_1 IMU S4_13_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_2 S4_13_2 IMU S4_13_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_3 S4_13_3 IMU S4_13_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_4 S4_13_4 IMU S4_13_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_5 S4_13_5 IMU S4_13_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_13_6 S4_13_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_0 YP4 IMU S4_14_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_1 S4_14_1 IMU S4_14_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_2 S4_14_2 IMU S4_14_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_3 S4_14_3 IMU S4_14_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_4 S4_14_4 IMU S4_14_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_5 S4_14_5 IMU S4_14_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_14_6 S4_14_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_0 YP4 IMU S4_15_1 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_1 S4_15_1 IMU S4_15_2 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_2 S4_15_2 IMU S4_15_3 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_3 S4_15_3 IMU S4_15_4 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=4 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_4 S4_15_4 IMU S4_15_5 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_5 S4_15_5 IMU S4_15_6 VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XP4_15_6 S4_15_6 IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=9 ad=0.2944 as=0.2944 pd=2.61 ps=2.61
XCP4 ZP4 IMU YP4 VSS sky130_fd_pr__nfet_01v8_lvt w=13.205 l=6 ad=3.8295 as=3.8295 pd=26.99 ps=26.99
XSP4 IPED OT4 WP4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ4 WP4 OT4 ZP4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pdac
