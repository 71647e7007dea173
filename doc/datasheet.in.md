# LIRAS supply sensor

LIRAS converts a supply rail into an 8-bit code for a processor's DVFS loop, in IHP SG13G2. The rail is sampled onto a sense capacitor (Csense), which then supplies the sense chain. A matched reference chain runs from vlow, a node fed with 0.70 V through 1 kOhm and decoupled by Cdec. Every rising edge of the launch clock races down both chains, and a MUTEX with a metastability filter decides which edge arrives first. While the sense chain wins, the round is counted and the chain's switched capacitance (Cp) takes one step of charge from Csense, so that after n rounds

    V_sense = V_high (1 - k)^n,   k = Cp / (Csense + Cp).

The first round that the reference chain wins ends the conversion, and the count is the code. Only rising edges are arbitrated, and each request into the MUTEX is masked by the other grant, so a near tie stays inside the MUTEX and the counter sees only full round pulses. The controller starts a conversion every 500 ns.

At the typical corner a 0.85 V rail gives code {{code_850mv_typ}} and a 1.32 V rail code {{code_1320mv_typ}}. The conversion at 1.32 V takes {{tconv_typ}} ns at the typical corner and {{tconv_slow}} ns at the slow corner. At 2 MS/s the transistors draw {{total_uw}} uW and the routed logic {{logic_uw}} uW.

Figures come from the sign-off run of commit {{commit}} unless a record in runs/ is named, and each says which netlist it was taken on:

| Netlist | Meaning |
|---|---|
| extracted front | transistors in ngspice 45, the drawn front end extracted (Magic, capacitance only), every other block as schematic with estimated wire loads |
| schematic | transistors in ngspice 45, schematic blocks with estimated wire loads |
| model | the real-number model of liras_core (rtl/liras_model.sv), fitted at each corner to block runs on the extracted front |
| RTL, routed logic | liras_digital as written, or as routed by the kit's stock OpenROAD flow |

## Operating conditions

| Quantity | Range |
|---|---|
| Core supply (vdd) | 1.08 to 1.32 V |
| Sensed rail (vrail) | 0.85 to 1.32 V, up to 0.24 V above vdd |
| Reference (vlow) | 0.70 V through 1 kOhm |
| Temperature | 0 to 110 C |
| Bench clock (clk) | 20 MHz |
| Conversion rate | 2 MS/s |

Every figure is given at three corners of process, supply and temperature, with no trim.

{{corner_table}}

## Blocks

liras_core holds the analog part and liras_digital the logic. The front end, from the launch to the clk gate, is one drawn cell (layout/front.py).

| Block | Cell | Function |
|---|---|---|
| Sampling switch | sample_switch | connects vrail to vsense while sample is high. While it is open, its well is held at the higher of vrail and vsense, so a rail drooping below the held vsense cannot turn it on. |
| Csense, Cdec | liras_core | MIM capacitors of equal size. Csense holds the sampled rail and supplies the sense chain, and Cdec decouples vlow. |
| Launch | launch | drives ln, one net for both chains, from the rail. ln falls when clk rises. |
| Chains | chain_pair | one stage a chain, supplied from vsense and from vlow, which carries the arbitrated rising edge |
| Level shifters | shifter_pair | turn each chain output into a falling request in the core domain (xa, xb) |
| Request mask | mask | masks each request into the MUTEX with the other grant |
| MUTEX | mutex | cross-coupled NAND latch with a metastability filter, grants ga and gb |
| clk gate | clk_gate | lets clk fall once the later request and a grant are in, and rise once both requests and both grants are low. It holds clk low while start is low. |
| Handshake | handshake | done latch (set by gb, reset by start low), launch enable, won buffer |
| Controller | liras_ctrl | slot timing, sample, start and clear_n, the done flag and the code register |
| Counter | liras_counter | 8-bit count of won, with a 2-bit prescaler, bits 2 and 3 behind a clock gate that passes every fourth won edge, and bits 4 to 7 behind one that passes every sixteenth |

## Pins

liras_core:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | | core supply, 1.08 to 1.32 V, which must be in range before rst_n is released |
| vss | supply | | ground |
| vrail | input | analog | sensed rail, 0.85 to 1.32 V |
| vlow | input | analog | reference, 0.70 V from outside through 1 kOhm |
| sample | input | vdd | high while Csense tracks vrail |
| start | input | vdd | high to convert. Low resets the won and done latches and holds clk low. |
| won | output | vdd | one rising edge for each round won by the sense chain |
| done | output | vdd | rises once the reference chain has won, held until start falls |

liras_digital (rtl/liras_digital.sv), the controller and the counter:

| Pin | Direction | Function |
|---|---|---|
| clk | input | bench clock, 20 MHz, free-running |
| rst_n | input | asynchronous reset, active low, released through two registers on clk. Low clears every register at once: sample, start and clear_n go low, the counter and the done flag are cleared, code reads 0 with valid and invalid low, and a capture that was due does not happen. Must be held low until vdd is within 1.08 to 1.32 V. |
| enable | input | high to convert slot after slot, read through two registers on clk. From idle a slot begins on the third rising edge of clk at which enable is high, and from reset on the third rising edge after rst_n rises if enable is high by then. A slot under way always completes and captures its code. Enable as read on edge 8 decides whether another slot follows on edge 10, so enable low on edge 8 ends the run after edge 9. |
| won | input | clocks the counter |
| done | input | clocks the one-bit done flag, with no synchroniser |
| sample | output | high from edge 0 to edge 1 |
| start | output | high from edge 2 to edge 8, the 300 ns conversion window |
| clear_n | output | low from edge 0 to edge 1, clears the counter and the done flag |
| code[7:0] | output | count of the last slot, taken on edge 9 and held until the next capture |
| valid | output | the last slot ended on done with a count below 128 |
| invalid | output | the last slot had no done (time-out), or a count of 128 or more |

In idle, sample, start and clear_n are low, the code register holds and the controller's clock is gated off.

## Conversion slot

A slot is ten bench clocks of 50 ns. Edges are rising edges of clk, counted from the one that raises sample. Every output moves on an edge or in reset, and the schedule does not depend on done.

| Edge | Time | Event |
|---|---|---|
| 0 | 0 ns | sample rises and clear_n falls, which clears the counter and the done flag |
| 1 | 50 ns | sample falls and clear_n rises |
| 2 | 100 ns | start rises |
| 8 | 400 ns | start falls |
| 9 | 450 ns | code, valid and invalid take the count and the done flag |
| 10 | 500 ns | edge 0 of the next slot, or the controller idles |

start low holds the core's done and won latches reset, so done and won are quiet for a whole clock before the capture on edge 9. A missing vlow leaves the reference chain without an edge, so done never rises and the slot is flagged invalid.

## Power-up and reset

rst_n must be held low until vdd is within 1.08 to 1.32 V, and codes are trusted only from the first slot that starts after that. A conversion whose slot started while vdd was below 1.08 V can come out wrong and still be flagged valid. In a transistor run on commit 86f9b4c, which the third design review reports (doc/design_review.rst, case 21), rst_n was released 30 ns after power-up while vdd ramped to 1.2 V over 1 us, with the rail at 1.32 V. The second slot, started at a vdd of about 0.77 V, gave code 84 flagged valid against 82 with vdd steady. The review does not record whether the front was schematic or extracted.

The powerup bench (benches/powerup.sp, `make powerup` on commit {{powerup_commit}}, runs/powerup.csv, extracted front) holds start and sample low, keeps vdd at 0 for 50 ns and then ramps it to the corner's vdd over 1 us, with the rail at 1.32 V. With vdd at 0 the rail draws nanoamps, because the predriver's pull-up holds the ln driver's gate at the rail. As vdd ramps, clk_b rises with it and the predriver pulls the driver's gate from the rail to ground, so the ln driver conducts briefly and the rail current peaks at the vdd given below.

| Corner | Rail current with vdd at 0 (nA) | Peak rail current during the ramp (uA) | vdd at the peak (V) |
|---|---|---|---|
| typ | {{rail_idle_na_typ}} | {{rail_peak_ua_typ}} | {{vdd_at_peak_v_typ}} |
| slow | {{rail_idle_na_slow}} | {{rail_peak_ua_slow}} | {{vdd_at_peak_v_slow}} |
| fast | {{rail_idle_na_fast}} | {{rail_peak_ua_fast}} | {{vdd_at_peak_v_fast}} |

## Characteristics

Every row of signoff/liras.limits.toml (the specification) and of signoff/liras.toml (the project's own rows) is given with its limit, its figure at each corner that it is held at, and the sign-off run's verdict. The quantity is the row's own text in the configuration. The bench column names the sign-off run's bench and its setting, and the last column the netlist that the bench ran on. A missed row marked pending is listed as open in signoff/pending, which gives its reason.

Rows of the specification:

{{specification_rows}}

Stretch rows, printed and gating nothing:

{{stretch_rows}}

The project's own rows:

{{project_rows}}

## Code curve

![code against the sensed rail](datasheet_codes.png)

Circles are the codes of the codes bench at six rails (extracted front). Lines are the model's code curve in 1 mV steps (runs/sweep_CORNER.csv, model, fitted on commit {{sweep_commit}}).

| Rail (V) | typ | slow | fast |
|---|---|---|---|
| 0.850 | {{code_850mv_typ}} | {{code_850mv_slow}} | {{code_850mv_fast}} |
| 0.944 | {{code_944mv_typ}} | {{code_944mv_slow}} | {{code_944mv_fast}} |
| 1.038 | {{code_1038mv_typ}} | {{code_1038mv_slow}} | {{code_1038mv_fast}} |
| 1.132 | {{code_1132mv_typ}} | {{code_1132mv_slow}} | {{code_1132mv_fast}} |
| 1.226 | {{code_1226mv_typ}} | {{code_1226mv_slow}} | {{code_1226mv_fast}} |
| 1.320 | {{code_1320mv_typ}} | {{code_1320mv_slow}} | {{code_1320mv_fast}} |

## Crossing over mismatch

The crossing voltage is the vsense at which the reference chain starts to win, and it sets the code's offset. The row crossing_mismatch takes 30 fixed-seed samples at the typical corner and gives a mean minus and plus 3 sigma of {{crossing_mismatch_typ}} mV. `make mc` on commit {{mc_commit}} took {{mc_count}} samples (runs/mc_crossing_samples.csv, extracted front), with a mean of {{mc_mean}} mV and a sigma of {{mc_sigma}} mV, so mean and 3 sigma span {{mc_low}} to {{mc_high}} mV.

![crossing histogram](datasheet_crossing.png)

## Power

All figures below come from one run of the power bench at the typical corner in the sign-off run, converting continuously at 2 MS/s with a 1.2 V rail. The bench runs four slots on transistors (extracted front) and takes the last three. The logic's share is obtained by simulating the routed netlist of liras_digital in Icarus on the clk, rst_n, enable, won and done edges of that transistor run, and reading the simulation's VCD into OpenSTA with the routed parasitics and the typical Liberty.

| Part | Figure | Power (uW) |
|---|---|---|
| Transistors, core supply | vdd_uw | {{vdd_uw}} |
| Transistors, sensed rail | rail_uw | {{rail_uw}} |
| Transistors, reference | vlow_uw | {{vlow_uw}} |
| Transistors in total | total_uw | {{total_uw}} |
| Routed logic | logic_uw | {{logic_uw}} |
| of which the nets of its input ports | logic_port_nets_uw | {{logic_port_nets_uw}} |
| Whole IP | total_with_logic_uw | {{total_with_logic_uw}} |

A slot takes {{slot_energy_pj}} pJ in the transistors and {{logic_slot_energy_pj}} pJ in the logic, at {{rounds_per_slot}} rounds a slot. The whole IP draws {{total_with_logic_uw}} uW against the specification's 60 uW, so the row power_with_logic is {{power_with_logic_verdict}}.

## Limits of use

The rail may droop after it is sampled. Droops of more than 100 mV below the held vsense are outside the design.

A rail that rises after the switch has opened pulls vsense up through the switch. The case is open and stands in signoff/pending (switch_rail_rise) with its figure.

A dead rail (0 V) is flagged invalid. With the launch unpowered, done follows gb while start is low and does not rise in the slot, so the slot times out with code 0 (`signoff sim signoff/liras.toml conv --corner typ --at vin=0` on commit 22c42ab, extracted front). On the model a rail below vlow gives code 0 and done in the first round (logic bench, 0.5 V), and the project's benches take no rail between 0 V and vlow on transistors. At the slow corner a rail of about 0.40 V leaves ln too low to launch the reference chain, so the conversion times out and is flagged invalid instead (design review, case 16, schematic). A missing vlow stops the reference chain, so the conversion times out and is flagged invalid. Codes of 128 and above are flagged invalid.

The launch's predriver pull-up is the one PMOS on the rail whose gate is driven from the core domain. With the rail 0.24 V above vdd it stands 0.24 V short of off while clk is low and leaks about 1.6 uA from the rail at ff and 110 C with vdd at 1.08 V, while the pull-down holds the ln driver's gate within 3 mV of ground. These figures come from an ngspice run of the launch alone with clk held low (schematic, commit 665ab21), which is not one of the project's benches.
