capwidth rin: input resistance of INX and INR at 10 Hz
* ---------------------------------------------------------------------------------------------
* rin.sp  input resistance of INX and INR
* ---------------------------------------------------------------------------------------------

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

* phase A, IM on N, so P carries the least common-gate current (38.5 nA)
VCK ck 0 {vdd}
VCKB ckb 0 0
VSIM sim 0 0
VSIMB simb 0 {vdd}
VEQ eq 0 0
VEQB eqb 0 {vdd}
VVS vs 0 0.85
CX vs inx 0.48p
CR vs inr 0.19p
CPX inx 0 1p
CPR inr 0 1p
* the sensor's largest currents as DC
IDCX 0 inx 11.5n
IDCR 0 inr 4.6n
* 1 A small-signal into one input at a time, so |v(in)| is Rin
IACX 0 inx DC 0 AC 1
IACR 0 inr DC 0 AC 0
* steered sinks
IDI idi 0 25n
IIM im 0 10n
IPD iped 0 4n

XCORE vdd 0 ck ckb sim simb eq eqb inx inr idi im iped ibca_c ibcm_c outp outn ca_core
CLP outp 0 20f
CLN outn 0 20f

* slow bench servo holding vd near 0 with a differential current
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
let vinx_v = v(inx)
let vinr_v = v(inr)
print vinx_v vinr_v
ac lin 1 10 10
let rx = abs(v(inx))/1000
set rxs = "$&rx"
alter IACX acmag=0
alter IACR acmag=1
ac lin 1 10 10
let rr = abs(v(inr))/1000
let rin_x_kohm = $rxs
let rin_r_kohm = rr
let rin_kohm = rin_x_kohm
if rin_r_kohm > rin_x_kohm
  let rin_kohm = rin_r_kohm
end
print rin_x_kohm rin_r_kohm rin_kohm
.endc
.end
