Crossing offset from unequal chain supplies
===========================================

With a 5 pF Cdec on vlow_int and a 2.1 pF Csense, the reference won the
deciding round while vsense still stood 2.9 mV above vlow_int (crossing bench,
typical, no mismatch). During each race the sense chain draws its charge from
Csense and the reference chain from Cdec, so the sense supply dipped about
twice as far as the reference supply while the edges were in flight, and the
sense chain ran slower than its launch voltage implied.

Cdec is now the same cap_cmim as Csense, so both supplies dip alike. The
crossing bench without mismatch (``signoff sim signoff/liras.toml crossing
--corner typ --samples 0``, schematic) then gave the crossing 1.25 mV above
vlow_int and 0.27 mV above 0.70 V, within the 2 mV that the plan gives the
mean offset besides the sag. The sag of vlow_int at the deciding launch is
0.97 mV in that run; it is set by the reference current through the outside
1 kOhm, not by Cdec.
