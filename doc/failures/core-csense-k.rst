Sense capacitor sized for the planned Cp
========================================

The first core used a 1.1 pF Csense, sized for the planned 8 fF of switched
capacitance. The conv bench at typical with a 1.15 V rail gave k = 0.0138 and
code 36, with a 18.8 mV largest mean step in the codes bench. The sense chain,
its shifter inputs and their estimated wires switch about 15 fF a round, most
of it in the stage-1 PMOS, which is long to keep k flat and the droop leakage
low.

Csense is now a 37.5 um square cap_cmim of 2.1 pF. The conv bench then gave
k = 0.0073 at typical, and the codes bench a 10.4 mV largest step.
