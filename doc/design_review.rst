Second review of the plan: cases
================================

Cases found by a second reading of the plan and the specification, entered here where they held
for the plan, briefly and with what this design does about each. The first review's findings
(R1 to R11) and the runs that show them are in the review table (doc/review.md).

Case 1: the static offset bench misses the offset that MODn makes from input-voltage mismatch
---------------------------------------------------------------------------------------------

Held for the plan. The plan's offset bench ran the current amplifier in static steering states,
where no capacitor is recharged. But mismatch in the two regulated inputs sets the summing nodes
Vos apart, and at each CK edge MODn swaps INX and INR between them, so each input node (1 pF of
pin, the sensor, the self-test MIM: about 1.4 pF) is recharged by Vos at both edges, with the same
sign: 2 C Vos / T on each input, in opposite directions, 0.28 nA on CI for 5 mV, or 8 % FS.

What this design does:

* The offset bench (benches/offset.sp) clocks MODn, with the sensor (CX = CR = 0.19 pF), the pins
  and the self-test pair connected, and finds the pulse width from the period's mean CI current,
  so the recharge term is in every one of the 40 mismatch samples at the slow corner.
* The bench also prints vos_mv, the mean voltage between the summing nodes, and the project's own
  row ``offset_vos`` (signoff/capwidth.toml) gives that term its own share of the offset budget:
  |Vos| <= 3 mV in each of the 40 samples, which bounds the recharge term to about 5 % FS.

Result on the schematic (run of 2026-12-22, ``signoff run signoff/capwidth.toml``): the design
misses both rows at the slow corner, offset with a worst sample of 46 % FS and offset_vos with a
worst of -5.2 mV, and both stand in signoff/pending as first attempts.
