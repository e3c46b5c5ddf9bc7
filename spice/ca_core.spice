* ---------------------------------------------------------------------------------------------
* ca_core.spice  current amplifier, CMFB and CI (drawn core)
* ---------------------------------------------------------------------------------------------
* CI is 0.75 pF in two antiparallel MIM halves, so each output carries one top and one bottom
* plate. The small CI gives phase B a slope of about 20 mV/us near dC = 0.

.subckt ca_core VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN
XCA VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN ca
XCM VDD VSS OUTP OUTN IB_CMFB VCMFB cmfb

* CI halves, 13.7 um square (0.375 pF each)
XCI1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCI2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
.ends ca_core
