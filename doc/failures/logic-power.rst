Logic power above the whole budget
==================================

The plan books the controller and counter at 10 pJ a conversion, so that the
transistors' 20 pJ a slot and the logic fit in 60 uW at 2 MS/s. The flow's
power session (flow/report.tcl, ``make logic``, routed netlist with its
extracted parasitics, typical Liberty at 1.2 V) gives 113.9 uW for the logic
converting continuously, 57 pJ a slot:

.. list-table::
   :header-rows: 1

   * - Part
     - Power
   * - controller registers on the bench clock
     - 37 uW
   * - bench clock tree
     - 31 uW
   * - prescaler and carry latch on won
     - 22 uW
   * - gates
     - 14.5 uW
   * - upper counter bits
     - 9 uW

The activity is set from the slot, not from a waveform: the bench clock runs
the whole slot, won rises 70 times a slot (the code at a 1.2 V rail at
typical), each register output toggles as its count or phase sequence does,
and the analog controls, the synchroniser and the code register change at
most twice a slot. With the kit's Liberty read as it is, the same session
gives 160.6 uW. The typical Liberty holds, on the clock pin of each register,
an internal_power group without a condition beside the groups for Q low and Q
high, and OpenSTA adds it at every clock edge, so the session reads a copy in
which that group carries the condition that the others leave out. The hand
estimate in the session (35 registers at about 31 fJ a clock cycle, 52 uW for
the clock pins alone) bounds the figure from below.

Cause: at 40 MHz the clock pin of one register takes about 1.2 uW. The
transistors take 58.2 uW (power bench, extracted front), which leaves 1.8 uW,
less than two registers. The controller needs its phase counter, its
synchronisers and its code register, so no logic on this clock fits beside
the transistors as they are.

Status: the project's row power_with_logic (172 uW) stays in signoff/pending.
It cannot be met until the transistors' energy a slot falls well below the
plan's 20 pJ, which the row slot_energy (29.1 pJ) does not reach either
(power-slot-energy.rst). Gating the code register to its capture edge would
save about 12 uW, which leaves the row just as far from its limit, so it has
not been made.

Fix: the logic was planned again for energy (doc/energy.rst). It now runs
on a 20 MHz bench clock with a fixed ten-clock slot, done clocks a flag in
place of a synchroniser, the code register's clock is parked high between
captures, and the counter's upper bits sit behind two nested gates. The
power bench reads the logic's activity from a gate-level simulation of the
routed netlist instead of the slot, and gives 49.9 uW (power bench on
43fea16). The whole IP still misses the power row (whole-ip-power.rst).
