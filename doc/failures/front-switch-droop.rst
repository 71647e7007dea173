Sampling switch leakage under a drooping rail
=============================================

The PMOS of the transmission gate has its gate driven by a level shifter on vrail. When the rail droops 100 mV below the held vsense, that gate sits 0.1 V below the PMOS source (vsense), so the device is weakly on. A short transient at ff, 110 C, vdd 1.32 V, with sample low, vrail 1.22 V and vsense 1.32 V drew 68 nA from vsense. Over a 300 ns conversion that is about 20 fC, more than one code with a 1.6 pF Csense.

Supplying the gate shifter from the selected n-well (max of vrail and vsense) cut the droop leakage to 28 nA, but the switch then failed to open. With vrail equal to vsense neither selector PMOS conducts, the well settles below both, and the PMOS gate follows it, so vsense kept tracking the rail after sample fell (tt, 27 C, sampling transient with 1.1 pF cap_cmim). That change was reverted. The switch still leaks under a 100 mV droop, and the fix is open.
