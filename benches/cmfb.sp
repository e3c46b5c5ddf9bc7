capwidth cmfb: common-mode loop gain and phase margin of ca + cmfb + CI, vd parked at +-500 mV
* ---------------------------------------------------------------------------------------------
* cmfb.sp  common-mode loop at both ends of the vd swing
* ---------------------------------------------------------------------------------------------
* ca and cmfb as cells, CI (two antiparallel 50 fF MIM halves, as in ca_core) and the
* comparator's gate load (20 fF a side) on OUTP/OUTN. The VCMFB wire is opened by a Middlebrook
* double injection (voltage, then current; T = (Tv Ti - 1) / (Tv + Ti + 2)), DC closed. Voltage
* injection alone is not enough here: cmfb's feedforward capacitors make its side of the wire
* capacitive too. vd is parked by a slow bench servo that injects a
* differential current only (its RC holds still at the loop's frequencies), at each end of the
* swing, +-250 mV a side. Static phase: CK = 1, SIM = 1, the steered sinks 25 / 10 / 4 nA, the
* sensor CX = 0.48 pF, CR = 0.19 pF with 1 pF pins at rest. IB_CA and IB_CMFB come from the bias
* cell, so both follow the corner and temperature as in the IP. pm_deg is the lowest of the two
* ends and vd = 0, where the pairs' gain is highest.
* Linearity: cm_shift_mv is the larger move of the output common mode from vd = 0 to either end.
* gm_cm_us is the smallest common-mode transconductance of the three points, from the move of
* the common mode under 1 nA more into each output.
.param vdd=1.8
.options num_threads=1
* Schematic figure: the extracted ca_core has no VCMFB wire to open, so ca and cmfb come from spice/.
.include ../spice/ca_in.spice
.include ../spice/ca.spice
.include ../spice/cmfb.spice
VDD vdd 0 {vdd}

* bias cell, its other outputs into diodes like their users' (ramp, rbuf, comp)
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmca ibca ibca_c 0
vmcm ibcm ibcm_c 0

VCK ck 0 {vdd}
VCKB ckb 0 0
VSIM sim 0 {vdd}
VSIMB simb 0 0
VEQ eq 0 0
VEQB eqb 0 {vdd}
CX vs inx 0.48p
CR vs inr 0.19p
CPX inx 0 1p
CPR inr 0 1p
VVS vs 0 0.85
IDI idi 0 25n
IIM im 0 10n
IPD iped 0 4n
XCA vdd 0 ck ckb sim simb eq eqb inx inr idi im iped ibca_c vcm_ca outp outn ca
XCM vdd 0 outp outn ibcm_c vcm_fb cmfb
* loop-gain probe in the VCMFB wire: x = cmfb side, y = ca side
VPRB vcm_fb vcm_ca DC 0 AC 1
IPRB 0 vcm_fb DC 0 AC 0
XCI1 outp outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI2 outn outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CLP outp 0 20f
CLN outn 0 20f
* vd parking servo (bench only): differential current from a 1 s RC-filtered error
VTG vtg 0 0.5
EPK perr 0 vol='1e-6*(v(vtg)-(v(outp)-v(outn)))'
RPK perr pflt 1e6
CPK pflt 0 1
GPK 0 outp cur='10*v(pflt)'
GPN outn 0 cur='10*v(pflt)'
ICMP 0 outp 0
ICMN 0 outn 0

.control
set num_threads=1

* vd = 0
alter VTG dc=0
op
let ib_ca_na = 1e9*i(vmca)
let ib_cmfb_na = 1e9*i(vmcm)
print ib_ca_na ib_cmfb_na
let vcm0 = (v(outp)+v(outn))/2
set vcm0s = "$&vcm0"
alter ICMP dc=1n
alter ICMN dc=1n
op
let gm0 = 2n/((v(outp)+v(outn))/2 - $vcm0s)
set gm0s = "$&gm0"
alter ICMP dc=0
alter ICMN dc=0

op
alter VPRB acmag=1
alter IPRB acmag=0
ac dec 20 10 1g
let tv = -v(vcm_fb)/v(vcm_ca)
set pv = $curplot
alter VPRB acmag=0
alter IPRB acmag=1
ac dec 20 10 1g
let ti = 1/i(vprb) - 1
let tv2 = {$pv}.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(tl)
let tph = 180*cph(tl)/pi
meas ac fu0 when tmag=0
meas ac ph0 find tph when tmag=0
let phn = ph0
if phn > 0
  let phn = phn - 360
end
let pm_z = 180+phn
set pmzs = "$&pm_z"
alter VPRB acmag=1
alter IPRB acmag=0

* vd = +0.5 V
alter VTG dc=0.5
op
let vdp = v(outp)-v(outn)
let vcm1 = (v(outp)+v(outn))/2
set vcm1s = "$&vcm1"
alter ICMP dc=1n
alter ICMN dc=1n
op
let gm1 = 2n/((v(outp)+v(outn))/2 - $vcm1s)
set gm1s = "$&gm1"
alter ICMP dc=0
alter ICMN dc=0
op
alter VPRB acmag=1
alter IPRB acmag=0
ac dec 20 10 1g
let tv = -v(vcm_fb)/v(vcm_ca)
set pv = $curplot
alter VPRB acmag=0
alter IPRB acmag=1
ac dec 20 10 1g
let ti = 1/i(vprb) - 1
let tv2 = {$pv}.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(tl)
let tph = 180*cph(tl)/pi
meas ac fu1 when tmag=0
meas ac ph1 find tph when tmag=0
meas ac gdc1 find tmag at=10
* the continuous phase can start a turn off: fold it into (-360, 0]
let phn = ph1
if phn > 0
  let phn = phn - 360
end
let pm_p = 180+phn
set pmps = "$&pm_p"

* vd = -0.5 V
alter VTG dc=-0.5
op
let vdn = v(outp)-v(outn)
let vcm2 = (v(outp)+v(outn))/2
set vcm2s = "$&vcm2"
alter ICMP dc=1n
alter ICMN dc=1n
op
let gm2 = 2n/((v(outp)+v(outn))/2 - $vcm2s)
set gm2s = "$&gm2"
alter ICMP dc=0
alter ICMN dc=0
op
alter VPRB acmag=1
alter IPRB acmag=0
ac dec 20 10 1g
let tv = -v(vcm_fb)/v(vcm_ca)
set pv = $curplot
alter VPRB acmag=0
alter IPRB acmag=1
ac dec 20 10 1g
let ti = 1/i(vprb) - 1
let tv2 = {$pv}.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(tl)
let tph = 180*cph(tl)/pi
meas ac fu2 when tmag=0
meas ac ph2 find tph when tmag=0
meas ac gdc2 find tmag at=10
let phn = ph2
if phn > 0
  let phn = phn - 360
end
let pm_n = 180+phn

* results
let pm_p = $pmps
let pm_0 = $pmzs
let pm_deg = pm_p
if pm_n < pm_deg
  let pm_deg = pm_n
end
if pm_0 < pm_deg
  let pm_deg = pm_0
end
let vcm_0 = $vcm0s
let vcm_p = $vcm1s
let vcm_n = $vcm2s
let cm_shift_mv = 1000*abs(vcm_p - vcm_0)
if 1000*abs(vcm_n - vcm_0) > cm_shift_mv
  let cm_shift_mv = 1000*abs(vcm_n - vcm_0)
end
let gm_cm_us = 1e6*$gm0s
if 1e6*$gm1s < gm_cm_us
  let gm_cm_us = 1e6*$gm1s
end
if 1e6*$gm2s < gm_cm_us
  let gm_cm_us = 1e6*$gm2s
end
print vcm_0 vcm_p vcm_n cm_shift_mv gm_cm_us pm_0 pm_p pm_n pm_deg
.endc
.end
