Controller and counter
======================

rtl/liras_digital.sv holds the conversion controller (rtl/liras_ctrl.sv) and
the round counter (rtl/liras_counter.sv). In the whole-circuit benches they
run in ngspice through d_cosim and Verilator (rtl/liras_logic.sv gives them
one input and one output vector). The flow hardens liras_digital with the
kit's stock OpenROAD flow.

Slot
----

A slot is 20 bench clocks of 25 ns, which gives 2 MS/s at 40 MHz.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Phase
     - Outputs
   * - 4
     - sampling
     - sample high, clear_n low
   * - 1
     - switch open
     - sample low, clear_n released
   * - up to 12
     - converting
     - start high until done has passed the synchroniser
   * - 2
     - synchroniser
     - done through two registers
   * - 1
     - capture
     - code, valid and invalid updated, start low

A conversion without done after twelve clocks is ended and flagged invalid.
A count above 127 is flagged invalid. The bench clock is gated off while the
controller is idle, and enable and rst_n pass through two registers each.

The counter has a 2-bit prescaler on every won edge and six upper bits on a
clock gate that passes every fourth won edge. The gate's latch is transparent
while won is low, so the carry is held while won is high.

Timing
------

flow/constraint.sdc times the bench clock at 25 ns and won at 1.27 ns, the
shortest round of a 1.32 V conversion at the fast corner on transistors (conv
bench, extracted front), high for 0.68 ns (the narrowest won pulse of the ring
bench at fast). The upper bits carry a four-round multicycle exception. The
code register takes the count only after done has passed the synchroniser,
when won has stopped, and clear_n is released one bench clock before start
rises, while won is quiet, so both crossings are bounded to one bench clock
with no hold check. rst_n, enable and done enter synchronisers and get the
same bound. A 5 % derate applies at both corners.

won gets no clock tree. A tree on won skewed the carry latch against its gate
by enough to give -0.104 ns of setup slack at the slow corner and cost about
38 uW in its buffers. Without it the latch's path to the gate is the worst
path at both corners.

``make logic`` (flow/run.sh, stock flow, CORNERS slow and fast, then one
OpenSTA session per corner on the routed design with its extracted
parasitics) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 0.154 ns
     - 0.440 ns
   * - Hold slack
     - 0.247 ns
     - 0.104 ns
   * - Pulse width slack
     - 0.224 ns
     - 0.431 ns

The router reported no violation. The block has 158 cells without fillers in
4866 um\ :sup:`2` of core. The logic's power converting continuously is
113.9 uW (doc/failures/logic-power.rst).

Benches
-------

benches/logic_tb.sv runs liras_digital around the real-number model at its
typical fit and checks each slot's sequence, each code against the won edges
that the bench counts itself, the valid and invalid flags, and that no output
is unknown. A watchdog counted in bench clocks catches a controller that
hangs. The cases are rails of 0.85 to 1.32 V in 94 mV steps back to back, two
rails above the range (code above 127, and a time-out), a dead rail, a missing
Vlow, a rail of 0.5 V, enable dropped in a slot, reset asserted in a
conversion, back-to-back slots from 1.32 to 0.85 V and back, and a dead rail
with a missing Vlow. A normal slot follows each bad input. The planted fault
counter_gate_open, a clock gate transparent while won is high, makes the codes
read near twice the rounds and fails 28 checks.

benches/reset_tb.sv starts liras_digital from unknown registers, asserts and
releases rst_n and counts the output bits that are X or Z at any clock edge
over four slots. Both run in Icarus (``python3 -m liras.logic bench`` and
``reset``), with a time-out that ends a simulation whose time stops.
