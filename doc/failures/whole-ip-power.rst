Whole IP above the power row
============================

The specification's power row sums the core supply, the sensed rail and
Vlow at 2 MS/s with a 1.2 V rail. The controller and counter run on the core
supply, so the project's row power_with_logic adds the routed logic's power
to the transistors'. Both come from one run of the power bench at typical
(liras/power.py): four slots on transistors with the extracted front, then
the routed logic simulated in Icarus on that run's own clk, rst_n, enable,
won and done edges, its VCD read by OpenSTA with the routed parasitics and
the typical Liberty over the same three slots.

.. list-table::
   :header-rows: 1

   * - Run
     - Design
     - Transistors
     - Logic
     - Sum
   * - power bench on 76790aa
     - 40 MHz controller, 2-bit prescaler
     - 58.2 uW
     - 103.5 uW
     - 161.7 uW
   * - power bench on fe6459c
     - 20 MHz controller, nested counter gates, code register parked high,
       done clocking a flag (attempt 1)
     - 58.2 uW
     - 56.6 uW
     - 114.8 uW
   * - power bench on 2ae20a7
     - no clock tree on the bench clock (attempt 2)
     - 58.2 uW
     - 51.3 uW
     - 109.5 uW
   * - power bench on 43fea16
     - launch predriver on clk_b, without its fight, 3 um pull-down
       (attempt 3; missed code_relation and k_typical, doc/failures/launch-predriver-k.rst)
     - 49.8 uW
     - 49.9 uW
     - 99.7 uW
   * - sign-off run on 665ab21
     - the same with a 0.6 um pull-down and the stage-1 columns in place,
       every other row met
     - 50.3 uW
     - 54.5 uW
     - 104.9 uW

The earlier figure of 172 uW took the logic's share from the flow with
activities set by hand from the slot. Read from a simulated activity, the
same logic gives 103.5 uW.

The design as signed off takes 72 rounds a slot against 69 on 43fea16,
because its k is lower (0.00752 against 0.00787 at typical), and both the
transistors' and the logic's share grow with the rounds.

Cause: a conversion at a 1.2 V rail takes about 70 rounds, and k_typical and
k_top hold k, and so the round count, where it is. The row allows 30 pJ a
slot. The ring and launch take about 330 fJ a round and 1.3 pJ a slot that
do not scale with rounds, and the counter's two prescaler bits with the
first gate and the won net take about 155 fJ a round, so the rounds alone
need about 33 pJ before the controller and the rest of the counter. Their
devices are sized for the rows at the slow corner (the MUTEX grant, the slow
round, the crossing's matching), and the counter's first bit toggles every
round by its function.

Status: out of reach after the three attempts above. The row stays in
signoff/pending with its best figure on a design that meets every other row,
104.9 uW. Fewer rounds would close most
of the gap (about 33 pJ a slot at k = 0.010 with these energies), but that
would ease k_typical and k_top, which are kept.
