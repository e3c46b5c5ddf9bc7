* ---------------------------------------------------------------------------------------------
* ca_core.spice  current amplifier, CMFB and CI (drawn core)
* ---------------------------------------------------------------------------------------------

.subckt ca_core VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN
XCA VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN ca
XCM VDD VSS OUTP OUTN IB_CMFB VCMFB cmfb

* CI halves, 50 fF each
* The halves are antiparallel, so each output carries one top and one bottom plate. With cmfb's
* 1.8 pF on each output, the integrating capacitance is about 1 pF.
XCI1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ca_core
