Energy plan
===========

The specification holds LIRAS to 60 uW converting continuously at 2 MS/s
with a 1.2 V rail, summed over the core supply, the sensed rail and Vlow.
The controller and counter run on the core supply, so their power belongs in
that sum. At 2 MS/s the whole IP has 30 pJ a slot.

A conversion at a 1.2 V rail takes 70 rounds at the typical corner (power
bench, extracted front). k is held between 0.0072 and 0.0078 at typical and
below 0.0095 at any corner by the project's rows k_typical and k_top, which
this revision keeps, so the round count is fixed, and the energy falls only
with the energy of a round and with what does not scale with rounds.

Starting point
--------------

The power bench at typical, with a zero-volt probe in each block's supply
(schematic front, 79 rounds, 57.8 uW), gave 357 fJ a round and 1.3 pJ a slot
that does not scale with rounds. The extracted front gave 58.2 uW (29.1 pJ a
slot). The routed logic gave 113.9 uW (57 pJ a slot) in the flow's power
session, with activities set by hand from the slot.

.. list-table:: Transistors, fJ a round at typical
   :header-rows: 1

   * - Block
     - Now
     - Plan
     - Change
   * - launch, from the rail
     - 152
     - 105
     - predriver without its fight
   * - MUTEX
     - 65
     - 65
     - none, its grant at slow leaves no room
   * - clk gate
     - 38
     - 38
     -
   * - shifters
     - 33
     - 33
     -
   * - masks
     - 26
     - 26
     -
   * - launch, from vdd
     - 15
     - 15
     -
   * - handshake
     - 12
     - 12
     -
   * - grant inverters, reference chain
     - 9
     - 9
     -
   * - sum
     - 350
     - 303
     -

The launch is supplied from vrail, not from Csense, so its charge does not
enter k. It draws about 127 fC a round from the rail against about 85 fC of
capacitive charge (ln, the 12 um driver's gate and the shifter). The rest is
the predriver's fight: the 0.8 um pull-up of the driver's gate stays on after
clk falls until the rail-domain shifter flips, while the 3 um pull-down from
clk_b is already on. Removing that overlap saves about 42 fC, 50 fJ a round
or 3.5 pJ a slot, provided that ln still rises as fast at the lowest rail (k
must not follow the rail) and still falls as fast. The launch edge is on the
round's path, and the overlap lasts about 0.3 ns against 0.11 ns of margin
in the slow round, so the pull-down must not be made to wait for the
shifter.

The predriver therefore takes clk_b on both devices, and the rail-domain
shifter goes. This is the one PMOS on the rail whose gate is driven from the
core domain. With the rail 0.24 V above vdd it stands 0.24 V short of its
source while clk is low, leaks about 1.6 uA at ff and 110 C (35 nA with the
shifter), and the pull-down holds drive within a few millivolts of ground.
At typical the rail and vdd are equal and it is off. A pull-up of 1.6 um
launches ln faster than the shifter did at every corner. The pull-down sets
ln's rise, and a rise faster than the shifter's fight allowed traps more
stage-1 channel charge at high rails, so k rises with the rail. At 3 um the
codes bench at slow missed code_relation (doc/failures/launch-predriver-k.rst),
and the pull-down is 0.6 um. Scratch runs of the launch, the chains, the
shifters and the masks (schematic, vsense 1.0 V, eight rounds at 3 ns) gave:

.. list-table::
   :header-rows: 1

   * - Corner, rail
     - Rail charge a round, shifter
     - Without
     - clk to ln falling, shifter
     - Without
     - Rise of Cp from a 0.85 to a 1.32 V rail, shifter
     - Without
   * - typ, 1.2 V
     - 140 fC
     - 98 fC
     - 267 ps
     - 176 ps
     - 5.5 %
     - 5.3 %
   * - slow, 0.85 V
     - 97 fC
     - 70 fC
     - 814 ps
     - 500 ps
     - 5.3 %
     - 5.3 %
   * - slow, 1.2 V
     - 151 fC
     - 93 fC
     - 332 ps
     - 230 ps
     -
     -
   * - fast, 1.32 V
     - 171 fC
     - 122 fC
     - 202 ps
     - 131 ps
     - 4.0 %
     - 4.1 %

ln rises 70 ps later at slow (318 against 249 ps from clk at a 0.85 V
rail). With vdd at 0 the pull-up is on and holds drive at the rail,
so ln stays low and the 12 um driver carries no current, where the floating
shifter let the rail draw 26 uA (powerup bench, schematic: 1.6 nA).

Logic
-----

The logic's energy is almost all clock pins. From the typical Liberty at
1.2 V, a sg13g2_dfrbpq_1 takes 22 to 32 fJ a clock cycle with Q steady and
about 55 fJ toggling every cycle, a clock gate (a latch transparent while its
clock is low and an AND) about 31 fJ a cycle, and a net 1.44 fJ a fF a cycle.
The plan cuts the bench clock and what each won edge clocks.

Bench clock
    20 MHz, so a slot is 10 clocks of 50 ns (40 MHz and 20 clocks before).

Slot
    Counted from sample rising. The counter is cleared while sample is high
    and released with it, one clock before start.

    .. list-table::
       :header-rows: 1

       * - Edge
         - Time
         - Event
       * - 0
         - 0 ns
         - sample rises, clear_n falls
       * - 1
         - 50 ns
         - sample falls, clear_n rises
       * - 2
         - 100 ns
         - start rises
       * - 8
         - 400 ns
         - start falls, 300 ns after it rose
       * - 9
         - 450 ns
         - code, valid and invalid take the count and the done flag

Done
    done no longer passes a synchroniser. It clocks a one-bit flag, cleared
    with the counter, and the code register takes the count and the flag one
    clock after start falls. start low holds the done latch reset, so done
    and won are quiet for a whole clock before the capture edge, and no
    register samples a moving input.

Code register
    Ten registers (code, valid, invalid) behind one clock gate that opens for
    the capture edge alone. The gate parks their clock high (an OR with a
    latch transparent while the bench clock is high), so their master
    latches stay closed while the count moves. Parked low, the D pins would
    take about 1.4 pJ a slot from the count.

Counter
    A 2-bit prescaler on won, bits 2 and 3 on a gate that passes every
    fourth won edge, and bits 4 to 7 on a second gate, fed from the first,
    that passes every sixteenth. Each gate's latch is transparent while its
    clock is low, so it holds the enable through the high phase. The counter
    stays synchronous to won.

.. list-table:: Logic, pJ a slot at 70 rounds, typical Liberty estimates
   :header-rows: 1

   * - Part
     - Now (power bench)
     - Plan
   * - controller registers and their clock, bench clock
     - about 33
     - 5.1
   * - code register and its gate
     - in the above
     - 0.3
   * - prescaler, first gate, their logic and the won net
     - about 17
     - 12.7
   * - bits 2 and 3 and the second gate
     - included above
     - 2.7
   * - bits 4 to 7
     - included above
     - 0.8
   * - nets of the input ports (won 16 fF)
     - 1.9
     - 1.7
   * - leakage
     - below 0.1
     - below 0.1
   * - sum
     - 51.7
     - 23.3

The figures in the plan column are the Liberty estimates with the corrections
of the review (doc/design_review.rst, cases 27 to 36): the prescaler's logic
and Q nets come to 182 fJ a round, and the controller's registers to 4.1 pJ
with 1.0 pJ in its gate and clock net. The "now" column is the power bench on
the logic at 86f9b4c (103.5 uW), split by the flow's earlier session.

Sum
---

.. list-table:: pJ a slot at a 1.2 V rail, typical
   :header-rows: 1

   * - Part
     - Before (76790aa)
     - Plan
     - Built (665ab21)
   * - transistors
     - 29.1
     - 25.6
     - 25.2
   * - logic
     - 51.7
     - 23.3
     - 27.3
   * - whole IP
     - 80.8 (162 uW)
     - 48.9 (98 uW)
     - 52.4 (104.9 uW)

The built column is the power bench in the sign-off run of 665ab21, at 72
rounds a slot against 70 before, since k at typical fell from 0.00769 to
0.00752 (doc/failures/whole-ip-power.rst).

The plan does not reach 30 pJ. Of the 30 pJ, about 7 pJ do not scale with
rounds (the transistors' 1.3 pJ, the controller, the code register and the
ports other than won), which leaves about 330 fJ a round for the transistors
and the counter together, against 303 fJ and about 220 fJ in this plan. The
counter's floor is its first bit, which toggles every round (about 65 fJ with
its net), so the rest would have to come from the ring, whose devices are
sized for the slow grant and the slow round. Fewer rounds would close the gap
(about 33 pJ at k = 0.010 with this plan's energies), but k_typical and
k_top hold k where it is. The power row therefore stays listed with its best
figure unless the measured figures fall below these estimates.

Measurement
-----------

One bench gives every figure. The power bench at typical runs four slots on
transistors through signoff's netlist and takes the last three. It then
routes the logic with the stock flow, simulates the routed netlist in Icarus
with the kit's cell models, driven by the bench clock, reset, enable, won
and done edges of its own transistor run, and reads that simulation's VCD
into OpenSTA with the routed parasitics and the typical Liberty. The VCD
spans exactly the same three slots. The logic's output edges in that
simulation must match the co-simulated RTL's in the transistor run within
2 ns.

The power session defines a virtual clock only, because OpenSTA takes a
clock pin's activity from the clock's period, and won's period in the
constraints is the shortest round. Every pin must take its activity from the
VCD. OpenSTA charges a net's switching to the cell that drives it, so the
nets of the input ports are added from their routed capacitance and their
edges in the window. The Liberty copy gives every input pin's unconditional
power group the condition that its conditional groups leave out, since
OpenSTA adds such a group on top of them.
