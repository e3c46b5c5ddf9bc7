# Cases of the pulse-width measurement

These cases are written for tools/pwmeas.tcl's tests (tests/pwmeas_test.tcl) in the form that
ngspice's wrdata writes with wr_singlescale and wr_vecnames.

The generated cases are written by `make_pwm.tcl`. Each `pwm_*.txt` holds five ideal pulses of
the named width in us. The period-by-period runs carry OUT, CK and EQ columns:

| case | pulses | expected |
|---|---|---|
| settled.txt | settling to 5.300 us, 8 ns between the last two pairs | width 5.300 us |
| unsettled.txt, rising.txt | 12 ns between the last two pairs, falling or rising | fails |
| three.txt | three pulses only | fails |
| narrow.txt | 0.8 us pulses, one a period | clean 1, width 0.800 us |
| cycle.txt | period-4 limit cycle of 3 us pulses, one missing, EQ, a 14 us pulse | clean 0 |
| double.txt | a second pulse in one period | clean 0 |
| equalised.txt | steady 0.8 us pulses with one EQ | clean 0 |

The other cases are written out directly: `ideal.txt` (five pulses of 11.034 us), `swapped.txt`
(a trace that starts high, so its first edge is a fall), `single.txt` (one whole pulse), and the
faulty inputs `garbled.txt`, `shortrow.txt`, `backwards.txt`, `flat.txt` and `noheader.txt`.
