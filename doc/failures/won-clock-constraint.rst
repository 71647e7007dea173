won clock slower than the ring
==============================

flow/constraint.sdc defined won with a period of 1.27 ns and 0.68 ns high.
The period was the mean round of a 1.32 V conversion at the fast corner, not
the shortest, and the high time came from a ring record taken before the
launch change. The crossings run had no fast case at 0 C, where the ring is
fastest. The flow's slack rows were therefore read against a clock slower and
wider than the ring delivers.

The row won_clock holds the shortest clk-to-clk round and the narrowest won
pulse of a 1.32 V conversion against the won clock of the constraint, with
won and done loaded as the routed logic loads them (16 and 7 fF, pins and
wire). On commit ffc296e, before the fix, ``signoff sim signoff/liras.toml conv
--corner fast --at vin=1.32`` gave a shortest round of 1.234 ns and a
narrowest pulse of 0.624 ns, so the row missed by 0.056 ns. At ff, 1.32 V and
0 C (``signoff sim benches/crossings.toml conv --corner ff_cold --at
vin=1.32``) the figures were 1.185 and 0.583 ns. Both runs took the front end
extracted.

Fix: won is constrained at 1.18 ns and 0.58 ns high, the figures at ff,
1.32 V and 0 C, and make crossings keeps that corner. The stock flow run
again with this clock routes with no violation, and its slack rows hold at
slow and fast (doc/logic.rst), so the RTL is unchanged.
