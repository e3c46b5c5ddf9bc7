capwidth ca_slopes: vd slopes of ca_core in phases A, B and C against 1/2 (I into P - I into N) / C
* ---------------------------------------------------------------------------------------------
* ca_slopes.sp  vd slopes of ca_core in each phase
* ---------------------------------------------------------------------------------------------

* ca_core with bench sinks for IDI / IM / IPED (25 / 10 / 4 nA), the bias cell, CK, SIM
* and EQ from bench sources through 1 kOhm with 5 ns edges, the sensor CX = 0.48 pF, CR = 0.19 pF
* on a 0.6 V triangle VS (0.55 to 1.15 V, rising while CK = 1) with 1 pF on each sensor pin, and
* the comparator's gate load (20 fF a side). Phase B (OUT = 1) is held 12 us, short of the balance
* (tau = (dC dVs + Iped T/4) / IM = 22.4 us), so that phase C is long enough to settle; vd drifts up about 60 mV a period.
* The slopes inside a phase carry the input loop's settling tail after each edge (a few us);
* err_half_a and err_half_bc compare whole half-periods with the expected charge: they carry the
* lag of the mirrors (gate charge of the large PMOS diodes, moved from one half to the next);
* err_period, the whole period's charge as a share of the half-A charge, is free of that lag.
* Expected slopes use C = CI + Ccc/2 + 10 fF from the kit's MIM parameters (CI and the cmfb's
* compensation caps as drawn in ca_core and cmfb).
.include ../../spice/ca_core.spice
.param vdd=1.8
.options num_threads=1
.param per=50u tb=12u
.param isig={(0.48p-0.19p)*0.6/25u} idi=25n iim=10n iped=4n
.param dwm={(m3_dw+tol_m3)*1e6}
.param ci={2*(camimc*(5+dwm)*(5+dwm)+cpmimc*2*(2*5+2*dwm))}
.param ccc={camimc*(30+dwm)*(30+dwm)+cpmimc*2*(2*30+2*dwm)}
.param ceff={ci+ccc/2+10f}

VDD vdd 0 {vdd}

* bias cell, its other outputs into diodes like their users' (ramp, rbuf, comp)
xbias vdd 0 ibr ibb ibca ibcm ibk bias
xlr ibr ibr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ibb ibb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk ibk ibk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmca ibca ibca_c 0
vmcm ibcm ibcm_c 0

* clocks: CK = 1 for the first half (phase A); SIM = CK or OUT with OUT high for tb after CK falls
VCK ck0 0 PULSE(0 {vdd} 0 5n 5n {per/2-5n} {per})
VCKB ckb0 0 PULSE({vdd} 0 0 5n 5n {per/2-5n} {per})
VSIM sim0 0 PULSE(0 {vdd} 0 5n 5n {per/2+tb-5n} {per})
VSIMB simb0 0 PULSE({vdd} 0 0 5n 5n {per/2+tb-5n} {per})
VEQ eq0 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
VEQB eqb0 0 PWL(0 0 1u 0 1.005u {vdd})
RCK ck0 ck 1k
RCKB ckb0 ckb 1k
RSIM sim0 sim 1k
RSIMB simb0 simb 1k
REQ eq0 eq 1k
REQB eqb0 eqb 1k
* sensor: triangle VS, CX on INX, CR on INR, 1 pF on each terminal
VVS vs 0 PWL(0 0.55 25u 1.15 50u 0.55 75u 1.15 100u 0.55 125u 1.15 150u 0.55)
CX vs inx 0.48p
CR vs inr 0.19p
CPX inx 0 1p
CPR inr 0 1p
CPS vs 0 1p
* steered sinks (ramp, mdac, pdac stand-ins)
IDI idi 0 {idi}
IIM im 0 {iim}
IPD iped 0 {iped}
XCORE vdd 0 ck ckb sim simb eq eqb inx inr idi im iped ibca_c ibcm_c outp outn ca_core
* comparator gate load
CLP outp 0 20f
CLN outn 0 20f

* expected slopes (V/s) and C (pF) carried as node voltages for the .control part
VEXA exa 0 {0.5*(isig+idi-iim+iped)/ceff}
VEXB exb 0 {0.5*(isig-idi-iim)/ceff}
VEXC exc 0 {0.5*(isig-idi+iim)/ceff}
VCEF cef 0 {ceff*1e12}
VTBV tbv 0 {tb}

.control
set num_threads=1
save v(outp) v(outn) v(inx) v(inr) v(exa) v(exb) v(exc) v(cef) v(tbv) i(vmca) i(vmcm)
tran 20n 101u
let vd = v(outp)-v(outn)
let exp_a = v(exa)[0]
let exp_b = v(exb)[0]
let exp_c = v(exc)[0]
let ceff_pf = v(cef)[0]
let tbv = v(tbv)[0]
meas tran va1 find vd at=55u
meas tran va2 find vd at=72u
meas tran vb1 find vd at=77u
meas tran vb2 find vd at=86u
meas tran vc1 find vd at=91u
meas tran vc2 find vd at=99.5u
meas tran vh0 find vd at=50u
meas tran vh1 find vd at=75u
meas tran vh2 find vd at=100u
meas tran vcm avg v(outp) from=50u to=100u
meas tran ibca avg i(vmca) from=50u to=100u
meas tran ibcm avg i(vmcm) from=50u to=100u
meas tran vdmax max vd from=50u to=100u
meas tran vdmin min vd from=50u to=100u
let slope_a = (va2-va1)/17u
let slope_b = (vb2-vb1)/9u
let slope_c = (vc2-vc1)/8.5u
let err_a = 100*(slope_a/exp_a-1)
let err_b = 100*(slope_b/exp_b-1)
let err_c = 100*(slope_c/exp_c-1)
let slope_a_mv_us = slope_a*1e-3
let slope_b_mv_us = slope_b*1e-3
let slope_c_mv_us = slope_c*1e-3
let exp_a_mv_us = exp_a*1e-3
let exp_b_mv_us = exp_b*1e-3
let exp_c_mv_us = exp_c*1e-3
let vd_max_mv = vdmax*1e3
let vd_min_mv = vdmin*1e3
let vout_cm_v = vcm
let ib_ca_na = 1e9*ibca
let ib_cmfb_na = 1e9*ibcm
print slope_a_mv_us exp_a_mv_us err_a slope_b_mv_us exp_b_mv_us err_b slope_c_mv_us exp_c_mv_us err_c ceff_pf vd_max_mv vd_min_mv
meas tran vcmn avg v(outn) from=50u to=100u
let vout_cm_v = (vcm+vcmn)/2
print vout_cm_v
* whole halves: the charge of each half-period, free of the settling tails inside a half
let dv_a_exp = exp_a*25u
let dv_bc_exp = exp_b*tbv + exp_c*(25u-tbv)
let err_half_a = 100*((vh1-vh0)/dv_a_exp-1)
let err_half_bc = 100*((vh2-vh1)/dv_bc_exp-1)
* whole period, as a share of the half-A swing: a lag common to all currents cancels here
let err_period = 100*((vh2-vh0)-(dv_a_exp+dv_bc_exp))/dv_a_exp
print err_half_a err_half_bc err_period
print ib_ca_na ib_cmfb_na
.endc
.end
