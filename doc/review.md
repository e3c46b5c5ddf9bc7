# Review table

For each finding of the design review of the plan (first version, R1 to R11), the test or run that
shows it fixed in this design, or the part that will bring it. "Row" names a row of the locked
limits, run by `signoff run signoff/capwidth.toml`; "own run" names a make target whose results are
recorded in doc/own-runs.md. All figures are from the schematic, from the own runs of 2026-12-22
(doc/own-runs.md) and the signoff run named in the README. The cases of the second review
are in doc/design_review.rst.

| # | finding | how this design answers it | shown by |
|---|---|---|---|
| R1 | three sign flips in the signal path | one commutator, MODn, at the low-impedance inputs of ca; dI, IM, Iped steered after it; no output commutator (doc/blocks.md, "Steered currents") | rows span_typical and span (bench nl), selftest (bench selftest); own run `make slopes` (vd's slope in phases A, B, C against 1/2 (Isig +- dI -+ IM + Iped) / CI) |
| R2 | lags at the input node and in the buffer cut the span | regulated common-gate inputs (Rin about 8 kOhm at tt, 26 kOhm at slow, with MODn); the buffer's lag 43 to 50 ns | own runs `make rin`, `make buflag`; rows span_typical, temperature |
| R3 | input resistance, noise and input bias contradict | regulated common-gate inputs with 50 nA strong-inversion sinks (L = 60 um stacks) | row jitter (bench noise, input-referred density printed for each steering state); own run `make rin` |
| R4 | leakage and switch-charge allowance too loose | budget 7 pA differential at ff 85 C: current steering, a dummy switch on the unused steering side, matched junctions | own run `make leak` (fast corner); rows temperature, supply |
| R5 | ramp swing follows Iref/Cramp and clips | a once-a-period servo on Iramp holds the swing; IM, Iped, dI come from the servoed current | own run `make servo` (swing each period from power-up, at each corner); row supply |
| R6 | CMFB cannot follow the output swing | gate-sensing CMFB on two pairs, phase margin taken with vd parked at each end of its swing | row cmfb_stability (bench cmfb, lower of the two ends); row nonlinearity |
| R7 | gain trim linear in IM, range on the wrong side, pedestal DAC unfed | mdac switches units on the diode side (span moves 1.49 % a code, +11.9 % to -10.4 %); pdac runs on mdac's unit gate line (1.5 % FS a code) | own run `make trim` (both ends of each code range, each corner); row span |
| R8 | offset budget equal to the limit | large mirror units, one instance each | row offset (bench offset, 40 seeds at slow); the first cut misses it (signoff/pending) |
| R9 | integrator windup | clip detector in glue: Q high at a CK rise or low at a CK fall fires a 1.3 to 2 us equalising pulse across CI at the next CK rise | own runs `make glue` (the detector fires at the right edges only) and `make windup` (below range, over-range, CK stop): the loop always recovers, but takes 5 periods or more to come within 1 % FS, not 3 (signoff/pending) |
| R10 | self-test entry and sampling | stmux takes TEST at a CK rise and holds the idle node at the ramp's top; the sequencer waits 8 periods and samples PWM on TCK falling edges | row selftest (bench selftest, transistors and the sequencer through d_cosim); `make seq` |
| R11 | sequencer hangs without pulses | 8-period window, saturating counter, timeout of 32 periods or 512 TCK without a CK edge, flag code 0xFFF | `make seq` (tb/seq_tb.sv: no PWM, PWM stuck high, CK stopped); rows logic_bench and logic_checks when the logic bench is a signoff bench (signoff/pending) |
