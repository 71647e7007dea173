Crossing spread over mismatch
=============================

The crossing bench over 30 fixed-seed mismatch samples at typical
(schematic, sign-off run of 2026-12-23) gave a mean of +1.40 mV and a sigma
of 11.1 mV against 0.70 V, so the mean plus 3 sigma is 34.8 mV against the
20 mV row. The plan budgets a 4.3 mV sigma for both sides.

Cause: the plan spends most of each side's matching on a 1.8 um^2 stage-1
PMOS and keeps the later stages and the shifter inputs small. An earlier
mismatch run of the front end's delay bench (30 seeds, typical) gave a
10.5 mV sigma and put most of it in the shifter inputs. That split was not
rerun in this session.

Fix: not made yet. The shifter inputs and the later chain stages need area
in proportion to their share of the delay, with Cp and the round time
checked again after the change. The row stands in signoff/pending.
