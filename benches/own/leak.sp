capwidth leak: differential leakage of ca_core at the fast corner
* ---------------------------------------------------------------------------------------------
* leak.sp  leakage of ca_core at the fast corner
* ---------------------------------------------------------------------------------------------

* The bench servo's current is the leakage on CI, with any systematic imbalance of the schematic.
* The sinks' own drain junctions in ramp, mdac and pdac are not in this bench.

.include ../../spice/ca_core.spice
.param vdd=1.8
.options num_threads=1

VDD vdd 0 {vdd}

* bias cell, its other outputs into diodes like their users' (ramp, rbuf, comp)
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmca ibca ibca_c 0
vmcm ibcm ibcm_c 0

* steering state, stepped A, B, C below
VCK ck0 0 {vdd}
VCKB ckb0 0 0
VSIM sim0 0 {vdd}
VSIMB simb0 0 0
RCK ck0 ck 1k
RCKB ckb0 ckb 1k
RSIM sim0 sim 1k
RSIMB simb0 simb 1k
VEQ eq 0 0
VEQB eqb 0 {vdd}
* sensor at rest, steered sinks off
VVS vs 0 0.85
CX vs inx 0.48p
CR vs inr 0.19p
CPX inx 0 1p
CPR inr 0 1p
IDI idi 0 0
IIM im 0 0
IPD iped 0 0

XCORE vdd 0 ck ckb sim simb eq eqb inx inr idi im iped ibca_c ibcm_c outp outn ca_core
CLP outp 0 20f
CLN outn 0 20f

* bench servo holding vd at 0 with a differential current
EPK perr 0 vol='1e-6*(0-(v(outp)-v(outn)))'
RPK perr pflt 1e6
CPK pflt 0 1
GPK 0 outp cur='10*v(pflt)'
GPN outn 0 cur='10*v(pflt)'
.control
set num_threads=1
op
let ib_ca_na = 1e9*i(vmca)
let ib_cmfb_na = 1e9*i(vmcm)
print ib_ca_na ib_cmfb_na
let ia = -10*v(pflt)*1e12
let vos_mv = 1000*(v(inx)-v(inr))
print vos_mv
set ias = "$&ia"
alter VCK dc=0
alter VCKB dc=$&vdd
op
let ib = -10*v(pflt)*1e12
set ibs = "$&ib"
alter VSIM dc=0
alter VSIMB dc=$&vdd
op
let ic = -10*v(pflt)*1e12
let leak_a_pa = $ias
let leak_b_pa = $ibs
let leak_c_pa = ic
let leak_ci_pa = abs(leak_a_pa)
if abs(leak_b_pa) > leak_ci_pa
  let leak_ci_pa = abs(leak_b_pa)
end
if abs(leak_c_pa) > leak_ci_pa
  let leak_ci_pa = abs(leak_c_pa)
end
* referred to the inputs through the gain of 1/2
let leak_pa = 2*leak_ci_pa
print leak_a_pa leak_b_pa leak_c_pa leak_ci_pa leak_pa
.endc
.end
