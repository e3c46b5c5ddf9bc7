* ---------------------------------------------------------------------------------------------
* capwidth.spice  top level of the capacitance-to-pulse-width IP
* ---------------------------------------------------------------------------------------------

.include bias.spice
.include rbuf.spice
.include ramp.spice
.include stmux.spice
.include ca_in.spice
.include ca.spice
.include cmfb.spice
.include ca_core.spice
.include comp.spice
.include glue.spice
.include mdac.spice
.include pdac.spice

.subckt capwidth VDD VSS CK TEST OT0 OT1 OT2 OT3 OT4 GT0 GT1 GT2 GT3 VS INX INR OUT
xbias VDD VSS ib_ramp ib_buf ib_ca ib_cmfb ib_cmp bias
xglue VDD VSS CK q TEST OUT sim simb ckb testb eq eqb glue
xramp VDD VSS CK ckb ib_ramp ib_buf vtop irm idi vs_int ramp
xstmux VDD VSS TEST CK vs_int vtop VS vt INX INR stmux
xcore VDD VSS CK ckb sim simb eq eqb INX INR idi im iped ib_ca ib_cmfb outp outn ca_core
xcomp VDD VSS outp outn ib_cmp q comp
xmdac VDD VSS irm GT0 GT1 GT2 GT3 im imu mdac
xpdac VDD VSS imu OT0 OT1 OT2 OT3 OT4 iped pdac

* estimated wire loads
* about 0.1 fF/um of metal 2/3 over a 150 um block pitch
cw_ck CK VSS 20f
cw_ckb ckb VSS 15f
cw_sim sim VSS 10f
cw_simb simb VSS 10f
cw_eq eq VSS 10f
cw_eqb eqb VSS 10f
cw_idi idi VSS 10f
cw_im im VSS 10f
cw_iped iped VSS 10f
cw_vsint vs_int VSS 15f
cw_q q VSS 5f
.ends capwidth
