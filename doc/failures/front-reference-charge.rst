Reference charge over budget
============================

The reference chain draws 8.6 fC a round from vlow_int at 0.70 V at typical,
8.1 fC at slow and 9.1 fC at fast (kstep bench, schematic, sign-off run of
2026-12-23), against the plan's 6 fC.

Cause: the plan counted only the switched capacitance of the chain's later
stages and shifter input. It left out the stage-1 PMOS channel charge, which
comes from the chain supply (row 11 of doc/design_review.rst). The kstep
bench measures the charge as a whole and does not split it between the
devices.

Fix: not made yet. The sag that the charge sets on vlow_int is 1 mV at
typical, because the round is 3 ns, so no code row fails from it today. The
row stands in signoff/pending as reference_charge.
