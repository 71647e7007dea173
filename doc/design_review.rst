Design review
=============

The plan was reviewed before any circuit was drawn, and each fault found was
fixed in the plan. A second set of cases was raised later, by reading the plan
and the specification. The plan was revised after the first cut and reviewed
again (cases 12 to 15). The front end and ring as built then departed from
the revised plan in the request mask, the won latch and the clk condition
(doc/front_end.rst), and that change was reviewed by itself (cases 16 and
17). The tables keep each case with the test or run that covers it. Where
that test has not been built or run yet, they say so.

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
     - The power bench prints the transistor power, the logic's share from
       the flow's record runs/flow.csv and their sum, which the project's row
       power_with_logic holds to 60 uW. ``make logic`` gives 113.9 uW for the
       routed logic at the simulated activity (typical Liberty), so the sum
       is 172 uW, unmet and listed (doc/failures/logic-power.rst).
   * - 7
     - A saturating counter cannot close timing at the shortest round.
     - major
     - 8 bits with no saturation, prescaler timed at the shortest round.
     - flow/run.sh routes the controller and counter with the stock flow,
       with won constrained at 1.27 ns, the shortest round of a conversion at
       the fast corner on transistors, and the upper bits on a four-round
       multicycle. ``make logic`` gives a setup slack of 0.154 ns at slow and
       0.440 ns at fast, a hold slack of 0.247 and 0.104 ns, and no routing
       violation (rows flow_setup_slack, flow_hold_slack and flow_violations).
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
