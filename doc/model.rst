Real-number model
=================

rtl/liras_model.sv models liras_core with its own ports: vrail and vlow are real, sample, start,
won and done are logic. vlow is the reference source beyond the bench's 1 kOhm, which the model
carries as the parameter ``VLOW_SOURCE_OHMS``. Every other parameter is read at time 0 from a fit
file named by ``+liras_fit=FILE``. A file that lacks a parameter, or holds a capacitance, charge or
time that is not positive, stops the simulation.

Equations
---------

While sample is high, vsense follows vrail. Each round starts with a launch, and at each launch

* vlow_int = vlow - d, where the deficit d on Cdec has decayed by exp(-t / (R Cdec)) since the last
  launch, with R the source resistance,
* the sense chain wins if vsense > vlow_int + offset,
* both chains then switch: d grows by Qref / Cdec, and vsense falls to vsense (1 - k(vsense)),
  with k(v) = Cp(v) / (Csense + Cp(v)),
* won rises t_won_rise after the launch and falls t_won_fall after it, and the next launch follows
  t_round(vsense) after this one.

The first round that the sense chain loses raises done, which holds until start falls. The first
launch follows start by t_first. Cp(v) and t_round(v) are quadratics in vsense.

Most bad inputs follow the circuit. A chain whose supply lies below chain_min delivers no edge.
With the rail that low the launch is unpowered, so ln stays low, both first stages conduct, and
only the reference chain can request. The model gives a dead rail code 0 and done, while the
transistors time the slot out and flag it invalid. A missing Vlow leaves the reference chain
without an edge, so the ring stops with won high after the first round and done never rises.
The controller then times the conversion out and flags it invalid. A rail of about 0.40 V at the
slow corner times out on transistors, where the model gives code 0 (signoff/pending,
rail_below_vlow).

Fit
---

The model bench (``python3 -m liras.model``, bench model in signoff/liras.toml) runs at the corner on
the netlist that sign-off gives it, which holds the extracted front end. It shares nothing with the
other benches.

1. The ring deck holds front and handshake, with vsense and vlow_int fed from sources through
   10 Ohm, and the capacitors that liras_core places on those nets (Csense, Cdec and the wire
   loads), read from spice/liras_core.sp. The rail stands at 1.2 V.
2. Before start, vsense and vlow_int ramp 10 mV in 5 ns. The charge that each source delivers gives
   Csense and Cdec, together with the static capacitance of the front end on those nets.
3. After start, vsense steps through 1.20, 1.10, 1.00, 0.90, 0.80, 0.72, 0.71 and 0.705 V against
   0.70 V, 20 ns each. In each window, after 5 ns to settle, the charge per round from each
   source gives Cp(v) = Q / v and Qref, and the launches give t_round, t_won_rise and t_won_fall.
4. In the three windows closest to the tie, the reference request still reaches the MUTEX. A line
   through the request skew against vsense - vlow_int gives the offset at zero skew.
5. A second run holds vsense at 1.0 V and steps the reference supply through 0.30, 0.40, 0.50 and
   0.60 V. chain_min is the lowest of these at which the ring ran three rounds in a window.

The fit is written to model_fit.txt in the run folder. The model then converts once at a 1.2 V
rail in Icarus (benches/model_tb.sv), one transistor conversion at 1.2 V runs on the same netlist
(the crossing bench's deck, sampled from 1.5 to 35 ns with start at 85 ns, as the model
testbench does), and the bench prints model.code_diff, the model's code minus the transistor
code, with the fitted parameters. ``make model`` runs the bench at each corner and records the fits
in runs/model_fit_CORNER.txt.

Results
-------

``make model`` on commit 12c2efd (model bench, extracted front end, the model's figures from
its fit):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Model code at 1.2 V
     - 68
     - 80
     - 59
   * - Transistor code at 1.2 V
     - 69
     - 80
     - 60
   * - Model minus transistors (limit: 2 codes)
     - -1
     - 0
     - -1
   * - Csense with the front end's static load
     - 1.248 pF
     - 1.372 pF
     - 1.125 pF
   * - Cp at 1.2 V
     - 9.85 fF
     - 9.31 fF
     - 10.40 fF
   * - k at 1.27 V (limit 0.0095, k_model_top)
     - 0.00774
     - 0.00664
     - 0.00910
   * - Qref a round
     - 6.79 fC
     - 6.32 fC
     - 7.19 fC
   * - Offset of the tie from vlow_int
     - 1.03 mV
     - 1.02 mV
     - 0.38 mV
   * - t_round at vsense 1.2 V
     - 1.76 ns
     - 2.57 ns
     - 1.30 ns
   * - chain_min
     - 0.5 V
     - 0.5 V
     - 0.3 V

The model reads one code low at typ and fast. Its k at 1.2 V is about 1 % above the mean k of a
transistor conversion (0.00783 against 0.00776 at typ), which is worth 0.7 code over 69 rounds.
The charge step is taken from a stiff source, while in a conversion Csense sags during each race.

``make sweep`` (``python3 -m liras.sweep``) runs the model from 0.85 to 1.32 V in 1 mV steps at each
corner and records runs/sweep_CORNER.csv with the step of each code and the residual against the
discharge law, k fitted to the whole curve with V_low taken as vlow_int at the deciding launch.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - typ
     - slow
     - fast
   * - Codes over 0.85 to 1.32 V
     - 25 to 81
     - 29 to 94
     - 22 to 69
   * - Largest step of one code
     - 11.0 mV
     - 9.0 mV
     - 12.0 mV
   * - k fitted to the curve
     - 0.00785
     - 0.00672
     - 0.00916
   * - Largest residual against the law
     - 0.68 codes
     - 0.89 codes
     - 0.65 codes
