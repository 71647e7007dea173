Switched capacitance falling with vsense
========================================

With a wide, short stage-1 PMOS (3.0/0.6 um, single finger) the charge per round from vsense, divided by vsense, fell from 16.5 fF at 0.70 V to 14.1 fF at 1.32 V (tt, 27 C, vrail 1.2 V, exploratory decks in the run folder). The drain junction charge and the gate-drain charge moved by the full ln swing dominate, and both fall relative to vsense as vsense rises. The stage-1 channel charge, which rises with vsense, was too small to balance them. The gate-drain term also scales with vrail, and Cp at 0.70 V moved from 11.5 fF to 13.3 fF between vrail 0.85 V and 1.32 V.

The stage-1 PMOS is now two fingers of 0.8/1.125 um sharing one drain, which halves the drain junction and narrows the overlap while keeping 1.8 um2 of gate. The reset NMOS was widened to 0.5 um, because its crowbar charge rises with vsense. benches/kstep.sp then gives a k span of 7.7 % over 0.70 to 1.32 V at typical. The price is a slower arbitrated edge (about 1.05 ns from ln to rb at 0.70 V).
