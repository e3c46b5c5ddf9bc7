capwidth cmfb: common-mode loop gain and phase margin of ca + cmfb + CI, vd parked at +-400 mV
* ca and cmfb as cells, CI (two antiparallel 0.75 pF MIM halves, as in ca_core) and the
* comparator's gate load (20 fF a side) on OUTP/OUTN. The VCMFB wire is opened by a series
* voltage probe (Middlebrook voltage injection: ca's side is gates, cmfb's side a diode, so
* the injection is accurate), DC closed. vd is parked by a slow bench servo that injects a
* differential current only (its RC holds still at the loop's frequencies), at each end of the
* swing, +-200 mV a side. Static phase: CK = 1, SIM = 1, the steered sinks 25 / 10 / 4 nA, the
* sensor CX = 0.48 pF, CR = 0.19 pF with 1 pF pins at rest. pm_deg is the lower of the two ends.
* Schematic figure: the loop is opened in ca and cmfb as spice/ draws them, since the extracted
* ca_core has no VCMFB wire to open.
.param vdd=1.8
.options num_threads=1
.include ../spice/ca_in.spice
.include ../spice/ca.spice
.include ../spice/cmfb.spice
VDD vdd 0 {vdd}
IBCA vdd ibca 100n
IBCM vdd ibcm 100n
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
XCA vdd 0 ck ckb sim simb eq eqb inx inr idi im iped ibca vcm_ca outp outn ca
XCM vdd 0 outp outn ibcm vcm_fb cmfb
* loop-gain probe in the VCMFB wire: x = cmfb side, y = ca side
VPRB vcm_ca vcm_fb DC 0 AC 1
XCI1 outp outn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCI2 outn outp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
CLP outp 0 20f
CLN outn 0 20f
* vd parking servo (bench only): differential current from a 1 s RC-filtered error
VTG vtg 0 0.4
EPK perr 0 vol='1e-6*(v(vtg)-(v(outp)-v(outn)))'
RPK perr pflt 1e6
CPK pflt 0 1
GPK 0 outp cur='10*v(pflt)'
GPN outn 0 cur='10*v(pflt)'

.control
set num_threads=1
op
let vdp = v(outp)-v(outn)
let vcm1 = (v(outp)+v(outn))/2
print vdp vcm1
ac dec 20 10 1g
let tl = -v(vcm_fb)/v(vcm_ca)
let tmag = db(tl)
let tph = 180*cph(tl)/pi
meas ac fu1 when tmag=0
meas ac ph1 find tph when tmag=0
meas ac gdc1 find tmag at=10
let pm_p = 180+ph1
set pmps = "$&pm_p"
alter VTG dc=-0.4
op
let vdn = v(outp)-v(outn)
let vcm2 = (v(outp)+v(outn))/2
print vdn vcm2
ac dec 20 10 1g
let tl = -v(vcm_fb)/v(vcm_ca)
let tmag = db(tl)
let tph = 180*cph(tl)/pi
meas ac fu2 when tmag=0
meas ac ph2 find tph when tmag=0
meas ac gdc2 find tmag at=10
let pm_n = 180+ph2
let pm_p = $pmps
let pm_deg = pm_p
if pm_n < pm_p
  let pm_deg = pm_n
end
print pm_p pm_n pm_deg
.endc
.end
