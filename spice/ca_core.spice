* ---------------------------------------------------------------------------------------------
* ca_core.spice  current amplifier, CMFB and CI (drawn core)
* ---------------------------------------------------------------------------------------------
* The integrating capacitance between the outputs is about 1 pF: cmfb's two 1.8 pF capacitors
* to VSS act as 0.9 pF, and the split MIM pair here adds 0.1 pF (each output carries one top and
* one bottom plate). Phase B then falls about 20 mV/us near dC = 0.

.subckt ca_core VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN
XCA VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN ca
XCM VDD VSS OUTP OUTN IB_CMFB VCMFB cmfb

* CI halves, 5 um square (50 fF each)
XCI1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ca_core
