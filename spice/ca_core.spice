* ca_core: the integrating core: current amplifier ca, its common-mode feedback cmfb and the
* integrating capacitor CI. The drawn level (layout/ca_core.tcl); a parent, pulled into decks
* with .include, its leaves ca (with ca_in) and cmfb are the cells.
*
* Ports (doc/blocks.md): VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN
* CI = 1.5 pF across OUTP/OUTN, split in two antiparallel MIM halves (0.75 pF each, 19.4 um
*   square) so that both outputs carry one top plate and one bottom plate: equal parasitics.
* Designed for: vd slope 1/2 (I into P - I into N) / CI; the comparator's inputs on OUTP/OUTN.
* Departure from the plan: none.

.subckt ca_core VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA IB_CMFB OUTP OUTN
XCA VDD VSS CK CKB SIM SIMB EQ EQB INX INR IDI IM IPED IB_CA VCMFB OUTP OUTN ca
XCM VDD VSS OUTP OUTN IB_CMFB VCMFB cmfb
* CI halves: 19.4 x 19.4 um = 376 um2 each, 0.75 pF at 2 fF/um2
XCI1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCI2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
.ends ca_core
