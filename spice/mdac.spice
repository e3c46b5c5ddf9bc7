* mdac: 4-bit gain DAC of capwidth (feedback current IM, and the IM-unit gate line for pdac)
*
* Ports: VDD VSS IRM GT0 GT1 GT2 GT3 IM IMU
*   IRM  Iramp (99 nA) sourced in by ramp into the diode array (node sits near 0.45 V)
*   GT   gain trim, offset binary, GT0 the LSB, static pins
*   IM   sink, 9.9 nA at GT = 8; its port sits at 0.35 to 0.7 V (a summing node of ca via a switch)
*   IMU  the mirror's gate line (the IM unit), feeds pdac
*
* Function: the diode side holds (75 - GT) units of one size: 60 fixed units and binary sets of
* 1, 2, 4, 8 units that stay in the diode while their GT bit is 0. The output holds 6.7 units, so
*   IM = Iramp * 6.7 / (75 - GT),  span = S8 * (75 - GT)/67 = S8 * (1 - 0.0149 (GT - 8))
* (code 0: +11.9 %, code 15: -10.4 %, 1.49 % a code; plan: 1.5 %).
*
* Mirror: every unit is a std-Vt nfet_01v8 (1/4) in weak inversion (1.5 nA), under an lvt cascode
* whose gate is on the same line (IRM). The Vt step between the two device types, with the cascode at
* four times the bottom's W/L, puts the bottoms at V(Y) ~ 0.1 V, in saturation, and the same on both
* sides, since each set has its own cascode at the same current density. This keeps IM within
* 0.2 % over 0.35 to 0.7 V (a plain mirror moves ~9 % there, even at L = 16) with 0.25 V of
* compliance, where a two-diode cascode would need 0.5 V and a resistor bias would need ~2 MOhm.
* The output's part unit (W = 0.62, set by the trim bench: a nominal 0.7 gave 10.02 nA) gives the
* 6.7 of the plan; a ratio error there is a span error that the gain trim takes.
*
* Departures from the plan: none in function. IRM and IMU are one net through RG (only gate
* current flows in it), so the pdac units and the output unit see the diode's own gate voltage.
* Each unit is its own instance (no m=), for a true mismatch draw.

.subckt mdac VDD VSS IRM GT0 GT1 GT2 GT3 IM IMU

* gate line to the output unit and to pdac; carries no DC current
XRG IRM IMU VSS sky130_fd_pr__res_high_po w=0.35 l=3.5  ; ~3 kOhm: joins the gate line (IMU) to the diode node, filters switching kick from pdac with the gates' capacitance

* GT inverters: GBk = /GTk drives the diode-side set switches (on while GTk = 0)
XI0N GB0 GT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum size
XI0P GB0 GT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum size
XI1N GB1 GT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic
XI1P GB1 GT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic
XI2N GB2 GT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic
XI2P GB2 GT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic
XI3N GB3 GT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic
XI3P GB3 GT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic

* ---- diode side: 60 fixed units, always on ----
XD0_0 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed): std Vt under the lvt cascode gives V(Y) ~0.1 V
XD0_1 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_2 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_3 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_4 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_5 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_6 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_7 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_8 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_9 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_10 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_11 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_12 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_13 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_14 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_15 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_16 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_17 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_18 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_19 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_20 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_21 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_22 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_23 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_24 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_25 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_26 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_27 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_28 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_29 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_30 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_31 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_32 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_33 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_34 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_35 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_36 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_37 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_38 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_39 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_40 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_41 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_42 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_43 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_44 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_45 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_46 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_47 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_48 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_49 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_50 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_51 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_52 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_53 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_54 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_55 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_56 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_57 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_58 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XD0_59 YD0 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (fixed)
XCD0 IRM IRM YD0 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6  ; cascode of the 60 fixed units: W/L = 4 x their W/L puts V(Y) ~0.1 V; L = 2 for gm ro
* ---- diode side: set of 1 unit(s), in the diode while GT0 = 0 ----
XD1_0 YD1 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XCD1 ZD1 IRM YD1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; set cascode, same current density as the fixed set
XSD1 IRM GB0 ZD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set switch, on while GT = 0 (gate GB = /GT): Ron ~ kOhm at 1.5 nA is nothing
* ---- diode side: set of 2 unit(s), in the diode while GT1 = 0 ----
XD2_0 YD2 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD2_1 YD2 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XCD2 ZD2 IRM YD2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; set cascode, same current density as the fixed set
XSD2 IRM GB1 ZD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set switch, on while GT = 0 (gate GB = /GT): Ron ~ kOhm at 1.5 nA is nothing
* ---- diode side: set of 4 unit(s), in the diode while GT2 = 0 ----
XD3_0 YD3 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD3_1 YD3 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD3_2 YD3 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD3_3 YD3 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XCD3 ZD3 IRM YD3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; set cascode, same current density as the fixed set
XSD3 IRM GB2 ZD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set switch, on while GT = 0 (gate GB = /GT): Ron ~ kOhm at 1.5 nA is nothing
* ---- diode side: set of 8 unit(s), in the diode while GT3 = 0 ----
XD4_0 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_1 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_2 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_3 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_4 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_5 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_6 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XD4_7 YD4 IRM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode unit (switched set)
XCD4 ZD4 IRM YD4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; set cascode, same current density as the fixed set
XSD4 IRM GB3 ZD4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set switch, on while GT = 0 (gate GB = /GT): Ron ~ kOhm at 1.5 nA is nothing

* ---- output: 6.7 units under one cascode ----
XO_0 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output unit
XO_1 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output unit
XO_2 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output unit
XO_3 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output unit
XO_4 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output unit
XO_5 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output unit
XO_6 YO IMU VSS VSS sky130_fd_pr__nfet_01v8 w=0.62 l=4 ad=0.1798 as=0.1798 pd=1.82 ps=1.82  ; output part unit (W 0.62, measured): IM = 9.9 nA = Iramp/10 at GT = 8
XCO IM IMU YO VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=2 ad=3.886 as=3.886 pd=27.38 ps=27.38  ; output cascode: W/L = 4 x 6.7 units' W/L, as on the diode side

.ends mdac
