Crossing offset from unequal chain supplies
===========================================

With a 5 pF Cdec on vlow_int and a 2.1 pF Csense, the reference won the
deciding round while vsense still stood 2.9 mV above vlow_int (crossing bench,
typical, no mismatch). During each race the sense chain draws its charge from
Csense and the reference chain from Cdec, so the sense supply dipped about
twice as far as the reference supply while the edges were in flight, and the
sense chain ran slower than its launch voltage implied.

Cdec is now the same cap_cmim as Csense, so both supplies dip alike. The conv
bench at 1.15 V then gave vsense 0.3 mV above vlow_int at the deciding launch.
The mean sag on vlow_int is unchanged, because it is set by the reference
current through the outside 1 kOhm.
