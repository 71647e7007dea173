Controller and counter
======================

rtl/liras_digital.sv holds the conversion controller (rtl/liras_ctrl.sv) and
the round counter (rtl/liras_counter.sv). The controller runs a fixed slot of
ten bench clocks, drives sample, start and clear_n into liras_core, and
registers the count with its valid and invalid flags once a slot. The counter
counts rising edges of won. In the whole-circuit benches both run in ngspice
through d_cosim and Verilator (rtl/liras_logic.sv gives them one input and one
output vector). The flow hardens liras_digital with the kit's stock OpenROAD
flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - bench clock, 20 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, released through two registers
   * - enable
     - input
     - high to convert slot after slot, read through two registers
   * - won
     - input
     - one rising edge for each round won by the sense chain
   * - done
     - input
     - rises once the reference chain has won, held until start falls
   * - sample
     - output
     - high while Csense tracks vrail
   * - start
     - output
     - high for the conversion window
   * - clear_n
     - output
     - clears the counter and the done flag while low
   * - code[7:0]
     - output
     - count of the last slot
   * - valid
     - output
     - the last slot ended on done with a count below 128
   * - invalid
     - output
     - the last slot had no done, or a count of 128 or more

Slot
----

A slot is ten bench clocks of 50 ns, which gives 2 MS/s. Edges are counted
from the rising edge that raises sample. Every output moves on a rising edge
of clk or in reset, and the schedule does not depend on done.

.. list-table::
   :header-rows: 1

   * - Edge
     - Time
     - Event
   * - 0
     - 0 ns
     - sample rises, clear_n falls, so the counter and the done flag are cleared
   * - 1
     - 50 ns
     - sample falls and clear_n rises
   * - 2
     - 100 ns
     - start rises
   * - 8
     - 400 ns
     - start falls, 300 ns after it rose
   * - 9
     - 450 ns
     - code, valid and invalid take the count and the done flag
   * - 10
     - 500 ns
     - edge 0 of the next slot, or the controller idles

done clocks a one-bit flag and passes no synchroniser. For a rail within
0.85 to 1.32 V, start low holds the core's done latch and won latch reset, so
done and won are quiet for a whole clock before the capture on edge 9, and no
register samples a moving input. The code register then holds until the next
capture.

.. list-table::
   :header-rows: 1

   * - Output
     - Value taken on edge 9
   * - code[7:0]
     - count
   * - valid
     - done flag set and count[7] low
   * - invalid
     - done flag clear (time-out), or count[7] high

A missing Vlow leaves the reference chain without an edge, so done never
rises and the slot is flagged invalid. A time-out is therefore the end of the
window without done, not a separate state. The window holds at most 254
rounds of the shortest round, so the 8-bit count cannot wrap.

Enable and reset
----------------

enable and rst_n pass two registers each on the free-running clk. Both
synchronisers leave reset with rst_n itself, so they fill side by side.

* From idle, a slot begins on the third rising edge of clk at which enable is
  high. From reset it begins on the third rising edge after rst_n rises, if
  enable is high by then. The benches raise rst_n and enable at 30 ns with
  the first clock edge at 37.5 ns, so the first slot begins at 137.5 ns.
* A slot under way always completes and captures its code. Whether another
  slot follows on edge 10 is decided by enable as sampled on edge 8. Enable
  low on edge 8 ends the run after edge 9, enable still high on edge 8 runs
  one more slot.
* In idle, sample, start and clear_n are low, the code register holds, and
  the controller's clock is gated off.
* rst_n low clears every register at once: the outputs go low, the counter
  and the done flag are cleared through clear_n, and the code register reads
  0 with valid and invalid low. A capture that was due does not happen.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Cleared by
   * - reset_sync
     - 2
     - clk
     - rst_n
   * - enable_sync
     - 2
     - clk
     - rst_n
   * - active, phase
     - 1, 4
     - gated_clk
     - reset_n (reset_sync[1])
   * - sample, start, clear_n
     - 3
     - gated_clk
     - reset_n
   * - done_flag
     - 1
     - done
     - clear_n
   * - code, valid, invalid
     - 10
     - capture_clk
     - reset_n
   * - prescale (count[1:0])
     - 2
     - won
     - clear_n
   * - middle (count[3:2])
     - 2
     - clock_middle
     - clear_n
   * - upper (count[7:4])
     - 4
     - clock_upper
     - clear_n

phase counts 0 to 9 while active is high. sample, start and clear_n are
registered from the next phase, so they change on the slot's edges without
glitches.

Clock gates
-----------

Each clock gate is a latch and an AND or OR gate, written as behavioural
SystemVerilog (always_latch and a continuous assignment).

.. list-table::
   :header-rows: 1

   * - Clock
     - From
     - Latch transparent while
     - Gate
     - Passes
   * - gated_clk
     - clk
     - clk low
     - AND
     - every edge while a slot runs or enable_sync[1] is high
   * - capture_clk
     - clk
     - clk high
     - OR
     - edge 9 alone, parked high otherwise
   * - clock_middle
     - won
     - won low
     - AND
     - every fourth won edge (prescale at 3)
   * - clock_upper
     - clock_middle
     - clock_middle low
     - AND
     - every fourth edge of clock_middle (middle at 3), so every sixteenth
       won edge

capture_clk is parked high so that the master latches of the ten code
registers stay closed while the count moves. Its latch runs on clk rather
than on gated_clk, so that the first clock of a reset sets it to hold before
any edge of gated_clk. Fed from gated_clk, the latch stays unknown through a
reset in Icarus, and the logic bench finds the code register's clock unknown
instead of parked high.

The counter's latches are transparent while their clock is low and hold the
carry through the high phase. A latch transparent while won is high follows
the prescaler as it reaches 3 within a pulse and passes an extra edge, which
the planted fault counter_gate_open shows. The counter stays synchronous to
won.

Timing
------

flow/constraint.sdc defines three clocks and the exceptions below. A 5 %
derate applies at both corners.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Reason
   * - clk
     - 50 ns
     - bench clock
   * - won
     - 1.18 ns, high 0.58 ns
     - shortest clk-to-clk round and narrowest won pulse of a 1.32 V
       conversion over the supply and temperature ranges, both at ff, 1.32 V
       and 0 C (1.185 and 0.583 ns, conv bench on the extracted front with
       won loaded as routed, ``make crossings`` on 05cf81c); the row won_clock
       holds the ring to them at every corner
   * - done
     - 500 ns
     - rises at most once a slot

.. list-table::
   :header-rows: 1

   * - Exception
     - Paths
     - Reason
   * - multicycle 4 (hold 3)
     - middle to middle and to the second gate's latch
     - clocked by every fourth won edge
   * - multicycle 16 (hold 15)
     - upper to upper
     - clocked by every sixteenth won edge
   * - max delay 25 ns, no hold
     - won and done to clk
     - count and flag are still for a clock before edge 9
   * - max delay 25 ns, no hold
     - clk to won and done
     - clear_n moves on edges 0 and 1, while start is low
   * - max delay 25 ns, no hold
     - rst_n and enable
     - asynchronous inputs into two-register synchronisers

The gated counter bits stay on won, since a generated clock on a gate's output
would drop that gate's clock gating check. won, clock_middle and clock_upper
get no clock tree, and neither does clk (doc/failures/logic-clock-tree.rst).
gated_clk and capture_clk get one (CTS_ARGS in flow/config.mk).

capture_hold borrows time by design. Its D input comes from the phase
registers, which the edge that opens the latch launches, so OpenSTA reports a
slack of 0 at the latch and carries the path on to the OR gate, where it
meets its gating check with about 23 ns to spare. The worst setup slack of
the flow is therefore 0 ns at both corners. The table gives the worst slack of
each other kind of path.

``make logic`` (flow/run.sh through ``signoff sim``, CORNERS slow and fast,
one OpenSTA session per corner on the routed design with its extracted
parasitics) gave, on commit 05cf81c:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack, at capture_hold (borrowing)
     - 0 ns
     - 0 ns
   * - Worst setup slack of every other path (prescale[1] to the first
       gate's latch)
     - 0.098 ns
     - 0.379 ns
   * - Gating check of capture_hold at its OR gate
     - 23.682 ns
     - 24.448 ns
   * - Worst hold slack
     - 0.180 ns (enable_sync[1] to sample)
     - 0.066 ns (reset_sync[1] to code[0])
   * - Pulse width slack
     - 0.259 ns
     - 0.450 ns

The router reported no violation. The block has 121 cells without fillers in
3890 um\ :sup:`2` of core.

Power
-----

The power bench (liras/power.py) runs four slots on transistors at the
typical corner with a 1.2 V rail and takes the last three. It then routes the
logic, simulates the routed netlist in Icarus on the clk, rst_n, enable, won
and done edges of its own transistor run, checks its output edges against the
co-simulated RTL within 2 ns, and reads that simulation's VCD into OpenSTA
with the routed parasitics and the typical Liberty (doc/energy.rst).
``signoff sim signoff/liras.toml power --corner typ --out build/sim/power.typ``
on commit c450d62 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - transistors (total_uw)
     - 58.2 uW, 29.1 pJ a slot, 70 rounds a slot
   * - routed logic with its input nets (logic_uw)
     - 51.3 uW, 25.6 pJ a slot
   * - of which the input ports' nets (logic_port_nets_uw)
     - 4.2 uW
   * - routed logic read with the kit's Liberty unchanged
     - 76.5 uW
   * - whole IP (total_with_logic_uw)
     - 109.5 uW against 60 uW, unmet (signoff/pending)

The logic's share, split by instance with ``report_power -instances`` in an
OpenSTA session of its own on the same VCD, parasitics and Liberty copy, is
set against the energy plan's estimates below.

.. list-table:: Logic, pJ a slot at 70 rounds, typical
   :header-rows: 1

   * - Part
     - Plan
     - Power bench
   * - controller registers, synchronisers, gate latch, AND and gated_clk tree
     - 5.1
     - 6.0
   * - code register, its latch, OR and capture_clk tree
     - 0.3
     - 0.9
   * - prescaler, first gate's latch and AND
     - 12.7 with their logic and the won net
     - 10.7
   * - bits 2 and 3, second gate's latch and AND
     - 2.7
     - 2.7
   * - bits 4 to 7
     - 0.8
     - 0.8
   * - other combinational logic and buffers
     - in the rows above
     - 2.5
   * - nets of the input ports (clk 34 fF, won 16 fF)
     - 1.7
     - 2.1
   * - sum
     - 23.3
     - 25.6

The prescaler's first bit alone takes 5.2 pJ, since its clock pin and output
switch every round. Of the code register's 0.9 pJ, the ten registers take
0.5 pJ and the latch on the free-running clk 0.27 pJ. With their clock parked
high the registers still draw on their D pins, most in the low bits, whose
count moves every round (0.15 pJ for code[0], 0.02 pJ for code[7]).

Benches
-------

benches/logic_tb.sv runs liras_digital around the real-number model at its
typical fit (tests/cases/model_fit_typ.txt, written by ``make model`` and
copied from runs/model_fit_typ.txt). After every edge of each slot it checks
sample, start and clear_n against the slot table, that the counter and the
flag were cleared on edge 0, that the code register holds until edge 9, and
that capture_clk is low only before edge 9. At edge 9 it checks the code
against the won edges that it counted itself while clear_n was high, and
valid and invalid against the done it saw and that count. Outputs that move
between clock edges, an unknown output and a hung controller fail too. For
the counter's carries the bench drives won and done itself instead of the
model.

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - rails of 0.85 to 1.32 V in 94 mV steps, back to back
     - valid, codes rising (25 to 81)
   * - rail of 1.85 V
     - count above 127, invalid
   * - rail of 2.2 V
     - time-out, invalid
   * - dead rail (0 V), rail of 0.5 V
     - code 0, valid
   * - missing Vlow, dead rail with missing Vlow
     - time-out, invalid
   * - 3, 4, 15, 16, 63, 64, 127 and 128 rounds of 1.18 ns, won high 0.58 ns
     - that code, valid below 128
   * - rounds of 1.18 ns to the end of the window, no done
     - code 254, invalid
   * - 50 rounds of 1.18 ns, no done
     - code 50, invalid
   * - 127 rounds of 2.34 ns, done 0.2 ns before start falls
     - code 127, valid
   * - enable dropped after edge 3
     - slot completes, then idle without a controller clock
   * - enable dropped after edge 8
     - one more slot, then idle
   * - enable raised in idle
     - slot on the third edge
   * - reset after edge 4 and after edge 8
     - everything cleared at once, no capture, slot on the third edge after
       release
   * - 1.32, 0.85 and 1.32 V back to back
     - valid, the rail changed between slots

A normal slot follows each bad input. benches/reset_tb.sv starts
liras_digital from unknown registers, asserts and releases rst_n and counts
the output bits that are X or Z at any clock edge over four slots. Both run
in Icarus (``python3 -m liras.logic bench`` and ``reset``) with a time-out that
ends a simulation whose time stops. benches/cosim_smoke.sp (``make smoke``)
runs the Verilator build in ngspice with stand-in rounds and checks the slot
timing, idle and wake-up, and each code 10 ns before and 20 ns after its
capture edge.

On commit 05cf81c ``python3 -m liras.logic bench`` gives failures = 0 and
``python3 -m liras.logic reset`` gives unknown_outputs = 0 (``make logic``),
each well under a second of CPU time. The planted fault counter_gate_open,
applied to a copy of that commit, fails 64 checks of the logic bench, with
codes near twice the rounds. ``make
smoke`` gives cosim_failures = 0. On transistors, ``signoff sim
signoff/liras.toml conv --corner typ --at vin=1.15`` on commit bf15db0 reads
code 64 one clock after start falls, with code_error 0.
