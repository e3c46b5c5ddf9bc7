* capwidth selftest bench: the whole circuit and the self-test sequencer, SDO decoded
* ---------------------------------------------------------------------------------------------
* selftest.sp  whole circuit with the self-test sequencer
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.param vsup={vdd}
.param dcx=0.29p
.include chip.inc
.include settle.inc

* ---- sequencer drive ----
* The sensor is left at full scale, so a swap that fails shows as a count near 720.
* TCK is a smooth 5 ns-edged square wave from a behavioural source, which sets no breakpoints: a
* pulse source's 1600 corners a period held the step near 1 ns and tripled the run. The bridge sees
* each edge at the first time step past mid-supply, so an edge reaches the sequencer up to one step
* (20 ns at most) late. TCK's only load is the sequencer's input, inside Icarus.
btck tck0 0 v = {vsup} * (0.5 + 0.5 * tanh(16 * sin(2 * pi * 4e6 * (time - 2.5n))))
rtck tck0 tck 1k
vrst rst0 0 pwl(0 0 1u 0 1.005u {vsup})
rrst rst0 rst 1k
crst rst 0 5f
vst st0 0 pwl(0 0 10u 0 10.005u {vsup} 12u {vsup} 12.005u 0)
rstart st0 st 1k
cstart st 0 5f

* ---- sequencer in Icarus through d_cosim (make cosim) ----
* digital side: one threshold at mid-supply (a band would pass each edge through X, which the
* Verilog counts as two edges)
aadc [tck rst st ck out] [tck_d rst_d st_d ck_d pwm_d] adc1
.model adc1 adc_bridge(in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p)
aseq [tck_d rst_d st_d ck_d pwm_d] [test_d sdo_d done_d] seq1
.model seq1 d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/capwidth_seq_cosim.vvp"] delay=1p
adac [test_d sdo_d done_d] [testd sdo done] dac1
.model dac1 dac_bridge(out_low=0 out_high={vsup} t_rise=1n t_fall=1n)
csdo sdo 0 100f
cdone done 0 100f

* SDO: start bit, then 12 bits MSB first; count nominal 8 x 11.034 us x 4 MHz = 353.1 ticks
.control
save v(sdo) v(done) v(test) v(out) v(vdd)
tran 20n 870u
let vq2 = v(vdd)[0]/2
meas tran tst when v(sdo)=vq2 rise=1
meas tran tdn when v(done)=vq2 rise=1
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
let doneus = 1e6*tdn
echo "count = $&cnt"
echo "done_at_us = $&doneus"
.endc
.end
