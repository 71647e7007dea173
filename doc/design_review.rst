Design review
=============

The plan was reviewed before any circuit was drawn, and each fault found was
fixed in the plan. A second set of cases was raised later, by reading the plan
and the specification. The plan was revised after the first cut and reviewed
again (cases 12 to 15). The front end and ring as built then departed from
the revised plan in the request mask, the won latch and the clk condition
(doc/front_end.rst), and that change was reviewed by itself (cases 16 and
17). A third review of the design as it had landed (cases 18 to 26) led to
the energy plan (doc/energy.rst), which was reviewed by itself (cases 27 to
36), and so was the launch predriver that it brought (cases 37 and 38).
Case 39 was found later on the design as it had landed. The tables keep each
case with the test or run that covers it. Where that test
has not been built or run yet, they say so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A first stage launched by an NMOS pull-down grows slower with its own
       supply, so the reference wins the first round above about 1.0 V.
     - critical
     - The launch is inverted and the arbitrated edge of stage 1 is a PMOS
       pull-up whose gate-source voltage is the chain supply.
     - ``make delay`` (benches/delay.sp) at typical, vrail 0.85 and 1.32 V,
       recorded in runs/delay_typ.csv. The row launch_polarity of
       signoff/liras.toml runs the same bench at typ, slow and fast in CI and
       requires the arbitrated (rising) request edge's difference to fall
       with vsense; it held at all three in the runs of 2026-12-23. At fast,
       with vrail 0.85 V, the falling edge's difference, which only resets the
       chain, turns back by 1.2 ps between vsense 1.15 and 1.32 V.
   * - 2
     - clk falling on rb alone lets the requests fall while the MUTEX is still
       resolving a near tie, giving a runt won.
     - major
     - clk falls only when ra and rb are high and won or done is set.
     - The row ring_ties of signoff/liras.toml runs benches/ring.sp on the
       front end and the ring at typ, slow and fast with requests 0.01, 0.1
       and 1 ps apart at the MUTEX in both orders, and requires one full won
       or done a round. ``make ring CORNER=fast`` records the fast corner in
       runs/ring_fast.csv.
   * - 3
     - The reference current sags vlow_int by 5 to 10 mV, a code offset that
       no budget carried.
     - critical
     - The code relation takes V_low as vlow_int at the deciding launch, and
       the sag is booked in the crossing mean.
     - The codes bench prints the relation error against vlow_int and against
       0.70 V. tests/test_measure.py holds a 1.6-code offset that passes
       against vlow_int and fails against 0.70 V.
   * - 4
     - The matching budget left out the factor of root 2 between the two sides.
     - critical
     - Sigma budget of 4.3 mV for both sides, with a PMOS-carried edge of
       about 1.8 um\ :sup:`2` each side.
     - The crossing bench with 30 samples at typical in CI (row
       crossing_mismatch) and the 300-sample ``make mc``, recorded in
       runs/mc_crossing.csv. The first cut gave a sigma of 11.1 mV; the split
       of runs/crossing_split.csv then moved the matching area onto the
       shifter's set devices (doc/failures/crossing-split.rst), and the
       30-sample run on the drawn front gives the figures in the README.
   * - 5
     - The step ceiling ignored that codes are integers.
     - major
     - k of 0.0072 at typical, 0.0095 at most at any extracted corner.
     - The codes bench prints the local k of each interval. The rows
       k_typical (0.0072 to 0.0078 at typ) and k_top (local k of the top
       interval at most 0.0095 at every corner) of signoff/liras.toml hold
       them on the extracted front.
   * - 6
     - The energy budget left out the logic, which draws no current in the
       co-simulation.
     - major
     - 40 MHz bench clock gated in idle states, 2-bit prescaler with gated
       upper bits, logic share taken from the flow's power report.
     - The power bench prints the transistor power, the routed logic's share
       from a gate-level simulation of its own run and their sum, which the
       project's row power_with_logic holds to 60 uW (cases 18 and 19). The
       sign-off run of 665ab21 gives 104.9 uW, unmet and listed
       (doc/failures/whole-ip-power.rst). The 40 MHz clock and 2-bit
       prescaler gave way to the energy plan's logic (doc/energy.rst).
   * - 7
     - A saturating counter cannot close timing at the shortest round.
     - major
     - 8 bits with no saturation, prescaler timed at the shortest round.
     - flow/run.sh routes the controller and counter with the stock flow,
       with won constrained at 1.18 ns and high 0.58 ns, the shortest round
       and narrowest won pulse of a 1.32 V conversion on transistors over the
       stated ranges (ff, 1.32 V, 0 C), and the upper bits on multicycles.
       ``make logic`` on 05cf81c gives a setup slack of 0.098 ns at slow and
       0.379 ns at fast outside the borrowing latch capture_hold, a hold
       slack of 0.180 and 0.066 ns, and no routing violation (rows
       flow_setup_slack, flow_hold_slack and flow_violations). The row
       won_clock holds the ring to that clock at every corner.
   * - 8
     - A rail that droops below the held vsense turns on the switch's PMOS.
     - major
     - The switch's n-well follows max(vrail, vsense), and stage 1 is long
       enough to hold the code within one for a 100 mV droop.
     - The switch's gate and n-well stand at the higher of vrail and vsense
       from a driven node. benches/switch.sp measures the leakage with the
       rail 100 mV below vsense at every corner, and the row rail_droop runs
       the drooping-rail conversion at fast (benches/droop.sp).
   * - 9
     - k of 0.008 misses the 10 mV stretch step.
     - minor
     - Typical k of 0.0072.
     - The codes bench prints step_1v32_stretch at typical: 9.28 mV.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Only the four leaf cells of the drawn core are extracted, so the wiring
       between them is an estimate that is equal on both sides. 1 fF more on
       one chain output moves the crossing by about 10 mV.
     - major
     - The drawn core is to be one parent cell that places and routes the
       four blocks, checked for DRC and LVS and extracted whole, and used in
       place of the leaves for every extracted-core row.
     - Built: spice/front.sp is one drawn cell (layout/front.py) that
       signoff/front.toml checks for DRC and LVS and extracts whole, and its
       extracted netlist stands in every bench of signoff/liras.toml.
   * - 11
     - The stage-1 PMOS's channel charge comes from vsense or vlow_int, which
       adds about 4 fC a round at 0.7 V and 12 fC at 1.3 V, raises the
       reference charge and makes k rise with voltage.
     - major
     - The charge is counted in Cp and in the reference charge, and k's change
       over 0.7 to 1.32 V is to stay below 10 %.
     - benches/kstep.sp at typical measures Cp at five levels and the span of
       k. Its result is given below.

Results for the later cases
---------------------------

Case 10 is built: the front end is drawn and extracted whole.

Case 11 held in part. benches/kstep.sp at typical (schematic, tt, 1.2 V,
27 C, one conversion step at each of five chain supplies) gave a switched
capacitance Cp of 12.3 fF at 0.70 V falling to 11.3 fF at 1.32 V, so k
changes by 7.7 % over that range, within the 10 % rule. k falls as the chain
supply rises, not rises as the case expected; the bench measures the charge
as a whole and does not split it between the stage-1 channel and the other
devices. In the whole circuit the codes bench gives a mean k per
conversion from 0.00704 to 0.00735, rising with the sampled rail, because the
launch swing (the rail) couples into the stage-1 drain each round. The
reference chain draws 8.6 fC a round at 0.70 V against the 6 fC budget,
which stays open as the ``reference_charge`` row of signoff/pending.

Both figures are now rows of signoff/liras.toml, run at every corner in CI.
The sign-off run of 2026-12-23 (schematic) gave a k span of 7.7 % at typ,
8.5 % at slow and 3.6 % at fast (row k_flat, met), and a reference charge of
8.6, 8.1 and 9.1 fC (row reference_charge, unmet and listed).


Revision after the first cut
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With ln resetting both shifters, the grants' release lies on the
       falling half of the round, which the first cut's ring took nine gate
       levels to pass. At the slow corner with a 1.32 V rail this adds about
       0.43 ns a round.
     - major
     - The shifters are reset by ln, the requests fall together, and clk
       rises through the clk gate's NMOS stacks once both MUTEX latch nodes
       are high (r1, n1, clk_b, clk).
     - ``make trace`` records one round at the slow corner stage by stage in
       runs/round_trace_slow.csv, beside the first cut's. The rows tconv and
       round_time of signoff/liras.toml hold the conversion at the slow
       corner on the extracted front.
   * - 13
     - The sag of vlow_int grows as the round shortens, so a faster ring
       eats the crossing margin.
     - major
     - Sag at the deciding launch at most 1.5 mV at typical, crossing sigma
       at most 4.5 mV.
     - The crossing bench prints vlow_sag_mv beside each sample of the
       30-sample row in CI, and ``make mc`` records 300 samples.
   * - 14
     - The slow conversion at 1.32 V takes about 102 rounds, so a 2.8 ns
       round leaves 4 % and 2.0 ns misses the stretch row.
     - minor
     - Slow round at most 2.7 ns.
     - The rows tconv, round_time and tconv_slow_stretch at the slow corner.
   * - 15
     - A droop check on integer codes passes or fails by the fraction of
       the undrooped code, because k itself moves with the rail.
     - minor
     - The droop run is judged on the fractional code.
     - The project's row rail_droop (benches/droop.sp at the fast corner).

Review of the front end and ring as built
-----------------------------------------

One reviewer, given the specification, the revised plan and
doc/front_end.rst, worked cases for the mask by the opposite grant, the
dynamic shifter nodes, the clk gate, the use of the MUTEX latch nodes, the
launch's mixed-domain driver, the won pulse, start falling mid-round and the
rail below Vlow. It ran its own short transients on the schematic (about
15 CPU-minutes, slow and fast corners). It found the withdrawal, the shifter
nodes, the clk gate and the won pulse sound: the loser's shifter node was
always precharged 14 to 22 ps before the winner's, the winner's grant fell at
least 150 ps after the loser was high, a floating shifter node held within
0.02 V over 5 ns at ff and 110 C, and the won pulse was at least 572 ps high
and 511 ps low at fast.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At the slow corner a rail of about 0.40 V, below Vlow, leaves ln at
       0.39 V, which cannot turn on the launch's output NMOS or the
       reference stage-1 PMOS. No request reaches the MUTEX, and the
       conversion ends by the time-out and is flagged invalid instead of
       giving code 0. At 0.35 and 0.45 V done comes only after 92 to 110 ns.
     - minor
     - None in the circuit: the rail lies outside the specified 0.85 to
       1.32 V. The datasheet's limits of use say that a rail far below Vlow
       may give an invalid conversion in place of code 0.
     - The logic bench (benches/logic_tb.sv) runs a rail of 0.5 V and a dead
       rail on the model and gets code 0 and valid from both. The model does
       not hold the transistor case, and no transistor conversion at 0.3 to
       0.6 V is run, so the case stays in signoff/pending as
       rail_below_vlow.
   * - 17
     - The ring bench stopped its reference-first runs at 7 ns. At the slow
       corner two of them resolved to the sense side, which is allowed, but
       the second round did not fit, so the bench reported two failures,
       and with no row the near-tie check gated nothing.
     - minor
     - The reference-first runs last 10 ns, and the row ring_ties holds
       ring.ring_failures at 0 at every corner.
     - Row ring_ties of signoff/liras.toml.

Third review
------------

The design as it had landed was read again, with a clean-clone CI run, a
fresh clone's first command, a power run with a probe in each block's
supply and transistor runs at the limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The IP with its own logic misses the power row: 58.2 uW of
       transistors and 113.9 uW of routed logic at typical.
     - critical
     - Logic and transistors planned again for energy (doc/energy.rst,
       reviewed as cases 27 to 38).
     - Row power_with_logic (power bench). Still unmet after three recorded
       attempts, 104.9 uW on 665ab21, and listed (doc/failures/whole-ip-power.rst).
   * - 19
     - The logic's power reached the power row through a committed record
       with activities set by hand.
     - major
     - The power bench routes the logic, simulates the routed netlist on its
       own transistor run's edges and reads that VCD into OpenSTA.
     - Row power_with_logic; tests/test_power.py for the stimulus, the output
       comparison and the report readers.
   * - 20
     - ``make conv`` on a fresh clone fails with nothing but "Error 1".
     - major
     - Every simulating target builds the layout and the co-simulation, and
       ``make conv`` prints the end of its log on failure.
     - A fresh clone's ``make conv VIN=1.15 CORNER=typ``, run before the last
       CI run.
   * - 21
     - A code taken while vdd ramps at 0.77 V is wrong but flagged valid.
     - minor
     - The datasheet states that rst_n must be held low until vdd is within
       its range.
     - The datasheet's pin table and its section on reset and supply.
   * - 22
     - With vdd at 0 the rail supplies about 25 uA into the core.
     - minor
     - The path was the ln driver, whose gate floated with the rail-domain
       shifter. The predriver now takes clk_b, which holds the driver off.
     - benches/powerup.sp (bench powerup, printed, no row; ``make powerup``
       records runs/powerup.csv): 0.9 nA at vdd 0 at typical and 117 nA at
       fast, extracted front. While vdd passes about 0.7 V the driver
       conducts, with a peak of 193 uA at typical and 373 uA at fast, which
       the datasheet states.
   * - 23
     - The MUTEX bench corrects the request skew once and reports the smaller
       of two orders.
     - major
     - Each order is corrected until it is within 0.1 ps of 1 ps.
     - Row mutex_request_skew (mutex bench) at every corner.
   * - 24
     - No row ties the code to the rail it reads.
     - major
     - vsense at the first launch minus vrail as sample falls.
     - Row sampled_rail (codes bench, worst of six conversions) at every
       corner; tests/test_post.py.
   * - 25
     - A failed charge integral in the kstep bench reads 0 fC and meets its
       row.
     - major
     - The figure is printed only when the integral measured a draw.
     - Row reference_charge, which a failed integral leaves unmeasured.
   * - 26
     - The MUTEX latch nodes cross the axis on different metals.
     - minor
     - Both rise on Metal4 and cross on a Metal5 bridge.
     - Row tie_offset of signoff/front.toml.

Review of the energy plan
-------------------------

One reviewer, given only the specification and the energy plan, recomputed
its budgets from the kit's Liberty and ran small Yosys, OpenSTA and Icarus
cases of its own. Each finding was checked against the plan, and the plan
was changed as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The counter's gates were costed as a latch transparent while won is
       high. Such a gate passes an extra edge at the shortest round (1.18 ns,
       won high 0.58 ns), and every carry case of the logic bench counts
       wrong.
     - critical
     - Each counter gate's latch is transparent while its input clock is low
       and holds the enable through the high phase, as the RTL already had.
     - The logic bench's carry cases at the shortest round (counts of 3, 4,
       15, 16, 63, 64, 127 and 128); fault counter_gate_open, a gate
       transparent while won is high, fails it.
   * - 28
     - Taking the predriver's fight out of the launch was taken to lower Cp,
       and so k, by a third, which would lengthen the slow conversion to
       360 ns.
     - critical as stated
     - None in the circuit: the launch is supplied from vrail, not from
       Csense, so its charge is not in Cp. The plan now says so. The
       review's other point stands: the fix must not delay ln's fall, which
       is on the round's path.
     - Rows k_typical, k_top, tconv and round_time on the extracted front at
       every corner.
   * - 29
     - The plan said the step rows forbid fewer rounds. The binding step row
       allows k up to about 0.0117.
     - major
     - The plan names the project's rows k_typical and k_top, which are kept,
       as the limit on k, and gives about 33 pJ a slot at k = 0.010.
     - doc/failures/whole-ip-power.rst.
   * - 30
     - The round count of the plan (70) and of an earlier probe run (79)
       disagreed.
     - minor
     - One count, from the power bench.
     - The power bench prints rounds_per_slot (72 on 665ab21).
   * - 31
     - A code register whose gated clock is parked low lets every master
       latch follow the count, about 1.4 pJ a slot.
     - minor
     - The code register's gate parks its clock high.
     - The power bench, split by instance in doc/logic.rst: 0.9 pJ for the
       code register, its latch, OR and clock tree.
   * - 32
     - The prescaler's logic and Q nets were left out of its estimate.
     - minor
     - The estimate carries them (12.7 pJ).
     - The power bench, split by instance (doc/logic.rst).
   * - 33
     - OpenSTA takes a clock pin's activity from the clock's period, so won
       constrained at the shortest round would cost the counter about 5.6
       times too much.
     - major
     - The power session defines a virtual clock only, and every pin must
       take its activity from the VCD.
     - flow/report.tcl fails the session when a pin is left without VCD
       activity.
   * - 34
     - Nets driven by the input ports are not costed, won's 16 fF among them.
     - minor
     - The power bench adds C V\ :sup:`2` for each rise of each input port
       in the window, with the net's routed capacitance.
     - logic_port_nets_uw of the power bench; tests/test_power.py.
   * - 35
     - OpenSTA takes the VCD's span from its first to its last time stamp.
     - minor
     - Already handled: the testbench dumps from the window's start and marks
       its end with a change.
     - benches/power_tb.sv.
   * - 36
     - The Liberty copy conditions only the clock pins' unconditional power
       groups.
     - minor
     - Already handled: the copy conditions every input pin's unconditional
       group (complete_defaults in flow/report.tcl). The plan's text now says
       so.
     - The power bench's logic_stock_liberty_uw beside logic_uw.

Review of the launch predriver
------------------------------

The energy plan's launch change makes the predriver's pull-up the one PMOS
on the rail whose gate is driven from the core domain. One reviewer, given
the specification, the plan and the changed subcircuit, ran its own ngspice
cases at the corners, their crossings and power-up. It found the leakage with
the rail 0.24 V above vdd (1.56 uA at ff and 110 C, drive at 0.44 mV), the
rail below vdd, a drooping rail, power-up and the clk_b inverter's load
sound, and both ln edges faster than before at every corner it ran.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The launch's comment said ln rises as fast at the lowest rail as at
       the highest. At ss, 0 C it rises in 82 ps at a 0.85 V rail and 50 ps
       at 1.32 V, and the stage-1 charge per volt spans 7.6 % over the rail.
     - minor
     - The comment says ln rises fast at the lowest rail and that k follows
       the rail little.
     - Rows k_flat (kstep bench) and code_relation (codes bench) at every
       corner.
   * - 38
     - The launch's comment gave a launch of 0.41 ns at a 0.85 V rail, slow,
       which no run gave (about 0.6 to 0.7 ns).
     - minor
     - The comment gives the measured gain of about 0.2 ns.
     - The review's own runs; the trace bench records one slow round.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - won was constrained at the mean round at fast, 1.27 ns and high
       0.68 ns. The ring gives 1.185 and 0.583 ns at ff, 1.32 V, 0 C.
     - minor
     - won constrained at 1.18 ns, high 0.58 ns.
     - Row won_clock; runs/crossings.csv.
