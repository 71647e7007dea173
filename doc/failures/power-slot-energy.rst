Energy of a slot above the plan's budget
========================================

The plan gives the transistors 20 pJ a slot at a 1.2 V rail, which leaves
room for the logic within the specification's 60 uW. The power bench
(typical, four slots at 2 MS/s, the last three averaged, extracted front)
gave:

.. list-table::
   :header-rows: 1

   * - Front end
     - Power
     - Energy a slot
   * - first cut
     - 53.3 uW
     - 26.7 pJ
   * - drawn front, 1.73 pF Csense, set devices 1.2/0.5 um
     - 63.8 uW
     - 31.9 pJ
   * - clk gate stacks 1.5 um, ln predriver gate from the shifter
     - 56.7 uW
     - 28.3 pJ
   * - set devices 1.0/0.3 um, predriver gate from clk_b again
     - 61.4 uW
     - 30.7 pJ
   * - predriver pull-up 0.8 um, Csense 1.24 pF
     - 58.2 uW
     - 29.1 pJ
   * - predriver on clk_b without the rail-domain shifter (43fea16)
     - 49.8 uW
     - 24.9 pJ

Cause: about 24 uW comes from the rail. The launch drives ln, about 40 fF
with its wire, through a 12 um pull-up whose gate is pulled down straight from
clk_b. That fast rise at the lowest rail keeps k flat over the rail
(front-k-rail.rst), and the predriver fights its own pull-up until the level
shifter flips. The rest is the ring in the core domain, where the drawn
wiring adds about 40 fF that switches every round, and the MUTEX, whose
devices are sized for its grant time at the slow corner.

Scratch runs of the front end and its ring (typical, vsense 1.0 V, schematic)
gave 164 fJ a round from the rail and 192 fJ from vdd before the trims. The
clk gate stacks at 1.5 um saved 10 fJ and the 0.8 um predriver pull-up 10 fJ.
The MUTEX at the first cut's sizes saved 30 fJ but its grant with the drawn
wiring then took 609 ps at slow, beyond the 600 ps row, so it stays as sized.

The predriver's pull-up took its gate from a rail-domain shifter and fought
the pull-down from clk_b until the shifter flipped, about 42 fC a round. Both
now take clk_b (doc/front_end.rst). The specification's power row, which
counts the transistors, is met with 10 uW to spare. The 20 pJ budget stays
unmet and listed as slot_energy.
