* seq_cosim: the self-test sequencer inside ngspice through d_cosim (Icarus)
* ---------------------------------------------------------------------------------------------
* seq_cosim.sp  self-test sequencer alone through d_cosim
* ---------------------------------------------------------------------------------------------

* Needs build/seq/capwidth_seq_cosim.vvp (make cosim). The 11.034 us PWM gives 44 TCK falling
* edges a pulse, so the expected count is 352.

.param vdd=1.8
.options num_threads=1

.param vdd=1.8
.options num_threads=1
Vdd vdd 0 {vdd}

* clocks and controls through 1 kOhm, 5 ns edges
Vtck tck0 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Rtck tck0 tck 1k
Ctck tck 0 5f
Vck ck0 0 pulse(0 {vdd} 0 5n 5n 24.995u 50u)
Rck ck0 ck 1k
Cck ck 0 5f
* ideal PWM, 1 ns after each CK fall
Vpwm pwm0 0 pulse(0 {vdd} 25.001u 1n 1n 11.034u 50u)
Rpwm pwm0 pwm 1k
Cpwm pwm 0 5f
Vrst rst0 0 pwl(0 0 1u 0 1.005u {vdd})
Rrst rst0 rst 1k
Crst rst 0 5f
Vst st0 0 pwl(0 0 10u 0 10.005u {vdd} 12u {vdd} 12.005u 0)
Rst st0 st 1k
Cst st 0 5f

* sequencer through Icarus
Aadc [tck rst st ck pwm] [tck_d rst_d st_d ck_d pwm_d] adc1
* one threshold at mid-supply: with a band between in_low and in_high each edge passes through X,
* and Verilog counts 0->X and X->1 as two edges (a first run read 704, twice the count)
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Aseq [tck_d rst_d st_d ck_d pwm_d] [test_d sdo_d done_d] seq1
.model seq1 d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/capwidth_seq_cosim.vvp"] delay=1p
Adac [test_d sdo_d done_d] [test sdo done] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Csdo sdo 0 100f
Cdone done 0 100f
Ctest test 0 100f

.control
set num_threads=1
tran 10n 880u 0 20n
let vq2 = v(vdd)[0]/2
let tst = -1
meas tran tst when v(sdo)=vq2 rise=1
meas tran tdn when v(done)=vq2 rise=1
meas tran tt1 when v(test)=vq2 rise=1
meas tran tt0 when v(test)=vq2 fall=1
* SDO: start bit, then 12 bits MSB first, read mid-tick
let cnt = 0
let k = 1
while k < 13
  let ts = tst + k*250n + 125n
  meas tran b find v(sdo) at=ts
  let bit = 0
  if b > vq2
    let bit = 1
  end
  let cnt = 2*cnt + bit
  let k = k + 1
end
if tst < 0
  let cnt = -1
end
let testus = 1e6*(tt0 - tt1)
let doneus = 1e6*tdn
echo "count = $&cnt"
echo "test_us = $&testus"
echo "done_at_us = $&doneus"
.endc
.end
