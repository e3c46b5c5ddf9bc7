* glue: truth table, glitches at the CK edges, and the clip detector
* ---------------------------------------------------------------------------------------------
* glue.sp  glue truth table and clip detector
* ---------------------------------------------------------------------------------------------

* CK 20 kHz through 1 kOhm, 5 ns edges. Q is a comparator-like PWL through 1 kOhm:
*  periods 0, 1: normal pulses (Q rises 15 us into phase A, falls 10 us into phase B)
*  period 2: clipped (Q still high at the CK rise at 150 us)  -> EQ expected at 150 us
*  period 3: normal (Q falls at 152 us, pulse 165..185 us)
*  period 4: no pulse (Q low at the CK fall at 225 us)        -> EQ expected at 250 us
*  periods 5, 6: normal                                        -> no EQ at 300, 350 us
*  period 7: Q rises 10 ns before the CK fall and falls 0.5 us after it (narrowest width)
*  period 8: Q falls 10 ns before the CK rise at 450 us (widest width before the clip)
*  period 9: Q rises 50 ns after the CK fall (the narrowest width at slow) -> no EQ at 400, 450, 500 us
* Loads: OUT 100 fF (pin) ; SIM, SIMB, CKB, EQ, EQB 20 fF each (ca's switch gates); TESTB 10 fF.
.param vdd=1.8
.options num_threads=1
Vdd vdd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 0 5n 5n 24.995u 50u)
Rck ck0 ck 1k
Vq q0 0 pwl(0 0 15u 0 15.005u {vdd} 35u {vdd} 35.005u 0
+ 65u 0 65.005u {vdd} 85u {vdd} 85.005u 0
+ 115u 0 115.005u {vdd} 152u {vdd} 152.005u 0
+ 165u 0 165.005u {vdd} 185u {vdd} 185.005u 0
+ 265u 0 265.005u {vdd} 285u {vdd} 285.005u 0
+ 315u 0 315.005u {vdd} 335u {vdd} 335.005u 0
+ 374.985u 0 374.99u {vdd} 375.5u {vdd} 375.505u 0
+ 415u 0 415.005u {vdd} 449.985u {vdd} 449.99u 0
+ 475.05u 0 475.055u {vdd} 485u {vdd} 485.005u 0)
Rq q0 q 1k
Vt t0 0 pwl(0 0 100u 0 100.005u {vdd} 200u {vdd} 200.005u 0)
Rt t0 test 1k
Xg vdd 0 ck q test out sim simb ckb testb eq eqb glue
Cout out 0 100f
Csim sim 0 20f
Csimb simb 0 20f
Cckb ckb 0 20f
Ceq eq 0 20f
Ceqb eqb 0 20f
Ctb testb 0 10f
* clip detector from a known state: no clip, S set as after a pulse (held nodes, so .ic); X high
.ic v(xg.hb)={vdd} v(xg.s)={vdd}
.nodeset v(xg.x)={vdd}
.control
set num_threads=1
tran 5n 520u 0 20n
let vq2 = v(vdd)[0]/2
* truth table: (time, CK, Q) -> OUT, SIM, SIMB, CKB, TESTB
let err = 0
let tt_t = vector(6)
let tt_t[0] = 10u
let tt_t[1] = 20u
let tt_t[2] = 30u
let tt_t[3] = 45u
let tt_t[4] = 120u
let tt_t[5] = 130u
* expected OUT, SIM, CKB, TESTB
let e_out = vector(6)
let e_sim = vector(6)
let e_ckb = vector(6)
let e_tb = vector(6)
let e_out[0] = 0
let e_out[1] = 0
let e_out[2] = 1
let e_out[3] = 0
let e_out[4] = 0
let e_out[5] = 1
let e_sim[0] = 1
let e_sim[1] = 1
let e_sim[2] = 1
let e_sim[3] = 0
let e_sim[4] = 1
let e_sim[5] = 1
let e_ckb[0] = 0
let e_ckb[1] = 0
let e_ckb[2] = 1
let e_ckb[3] = 1
let e_ckb[4] = 0
let e_ckb[5] = 1
let e_tb[0] = 1
let e_tb[1] = 1
let e_tb[2] = 1
let e_tb[3] = 1
let e_tb[4] = 0
let e_tb[5] = 0
let j = 0
while j < 6
  let tj = tt_t[j]
  meas tran vo find v(out) at=tj
  meas tran vs find v(sim) at=tj
  meas tran vsb find v(simb) at=tj
  meas tran vcb find v(ckb) at=tj
  meas tran vtb find v(testb) at=tj
  let lo = v(vdd)[0]*0.1
  let hi = v(vdd)[0]*0.9
  if e_out[j] = 1
    if vo < hi
      let err = err + 1
    end
  else
    if vo > lo
      let err = err + 1
    end
  end
  if e_sim[j] = 1
    if (vs < hi) | (vsb > lo)
      let err = err + 1
    end
  else
    if (vs > lo) | (vsb < hi)
      let err = err + 1
    end
  end
  if e_ckb[j] = 1
    if vcb < hi
      let err = err + 1
    end
  else
    if vcb > lo
      let err = err + 1
    end
  end
  if e_tb[j] = 1
    if vtb < hi
      let err = err + 1
    end
  else
    if vtb > lo
      let err = err + 1
    end
  end
  let j = j + 1
end
echo "truth_errors = $&err"
* glitches: OUT must not move at CK edges where Q = 0 (rise at 50 us, fall at 225 us)
meas tran g1 max v(out) from=49.9u to=51u
meas tran g2 max v(out) from=224.9u to=226u
let glitch = 1000*max(g1, g2)
echo "out_glitch_mv = $&glitch"
* OUT edge at the pulse start (CK fall, Q = 1) and at the clip (CK rise, Q = 1)
meas tran tof when v(out)=vq2 rise=1
meas tran tck when v(ck)=vq2 fall=1
let dout = 1e9*(tof - tck)
echo "out_delay_ns = $&dout"
meas tran tr10 when v(out)=0.18 rise=1
meas tran tr90 when v(out)=1.62 rise=1
let trout = 1e9*(tr90 - tr10)
echo "out_rise_ns = $&trout"
* clip detector: EQ pulses, their times and width, and EQ time outside them
let te1 = -1
let te2 = -1
let tw = -1
meas tran te1 when v(eq)=vq2 rise=1
meas tran te2 when v(eq)=vq2 rise=2
meas tran tf1 when v(eq)=vq2 fall=1
let tw = 1e6*(tf1 - te1)
let te1u = 1e6*te1
let te2u = 1e6*te2
echo "eq1_at_us = $&te1u"
echo "eq2_at_us = $&te2u"
echo "eq_width_us = $&tw"
meas tran eqsum integ v(eq) from=1u to=520u
let extra = 1e6*eqsum/v(vdd)[0] - 2*tw
echo "eq_extra_us = $&extra"
meas tran tn1 when v(out)=vq2 rise=1 td=370u
meas tran tn2 when v(out)=vq2 fall=1 td=370u
meas tran tc1 when v(out)=vq2 rise=1 td=420u
meas tran tc2 when v(out)=vq2 fall=1 td=420u
let narrow = 1e6*(tn2 - tn1)
let widest = 1e6*(tc2 - tc1)
echo "out_narrow_us = $&narrow"
echo "out_widest_us = $&widest"
meas tran ig avg i(vdd) from=0 to=350u
let iavg = -1e6*ig
echo "idd_avg_ua = $&iavg"
.endc
.end
