# LIRAS

LIRAS is a fast on-die supply sensor for a processor's DVFS loop, in IHP SG13G2. The sensed rail is sampled onto a sense capacitor, Csense, which then supplies the first stage of a short chain. A matched chain runs from the reference node vlow_int. Every rising edge of the launch clock races down both chains, and a MUTEX with a metastability filter decides which arrives first. While the sense chain wins, the round is counted, and the chain's switched capacitance Cp takes one step of charge from Csense, so after n rounds

    V_sense = V_high (1 - k)^n,   k = Cp / (Csense + Cp).

The first round that the reference chain wins ends the conversion. Only rising clock edges are arbitrated. Each request into the MUTEX is masked by the other grant, the clock falls only after both chains have delivered their edge and a grant is latched, and ln then resets both chains and both level shifters at once. A near tie therefore stays inside the MUTEX, and the counter only ever sees full, latched round pulses. doc/front_end.rst describes the front end and the ring stage by stage.

```
 vrail ──[sample_switch]──┬── vsense ─────────┐
                          Csense              │
                                   ┌──────────┴─────────── front (drawn cell) ─────────────────────────┐
 vlow ──1k──┬── vlow_int ─────────►│ launch ─ln─► chain_pair ─so,ro─► shifter_pair ─xa,xb─► mask ─r1,r2─►│
 (bench)    Cdec                   │   ▲                                    │                  mutex   │── ga ──► won ──► counter
                                   │   └──clk── clk_gate ◄─────────xa,xb────┘  ◄──n1,n2,grants──┘       │── gb ──► done latch ─► controller
                           start ─►│              ▲ go                                                 │
                                   └──────────────┴────────────────────────────────────────────────────┘
```

## Results

The figures of the first table and of the project's rows are from transistors in ngspice 45, with the drawn front end extracted (Magic, capacitance only) and every other block as schematic with its estimated wire loads, except the two rows that name the model and the flow. They come from `make corners`, `make post` and `make mc` on commit 2b79baf (runs/), and `signoff sim` runs of the power, kstep, switch and droop benches on the same tree, at typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 110 C, passives bcs). The CI run of `signoff run` on that commit (SIGNOFF OPEN for liras, SIGNOFF PASS for front) gives the same figures, and the crossing row of CI is its own 30-sample run. Rows not met stand in signoff/pending, which CI prints. signoff labels every row "schematic" because some blocks have no layout.

| Quantity | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Code at 1.15 V minus rounds counted on the waveform | -1 to 1 codes (typ) | 0 (code 64) | | | conv, vin 1.15 V |
| Start to done at a 1.32 V rail | 300 ns | 145.5 ns | 248.6 ns | 92.9 ns | conv, vin 1.32 V |
| Codes at 0.85 to 1.32 V in 94 mV steps | rising | 26, 39, 51, 62, 72, 82 | 30, 46, 59, 72, 84, 95 | 22, 34, 44, 53, 62, 70 | codes |
| Largest mean step | 15 mV | 9.40 mV | 8.55 mV | 11.75 mV | codes |
| Distance of the codes from the discharge law | 1 code | 0.655 | 0.752 | 0.561 | codes |
| Step at 1.32 V (stretch) | 10 mV (typ) | 10.03 mV (missed) | | | codes |
| Start to done at 1.32 V, slow (stretch) | 200 ns | | 248.6 ns (missed) | | conv |
| MUTEX grant, requests 1 ps apart | 600 ps | 278 ps | 552 ps | 186 ps | mutex |
| MUTEX glitch | 0.12 V | 0.036 V | 0.032 V | 0.039 V | mutex |
| Crossing minus 0.70 V, mean and 3 sigma | 20 mV | 14.9 mV over the 30 samples of CI (mean 1.22, sigma 4.57), 15.7 mV over 300 (mean 1.23, sigma 4.84) | | | crossing |
| Power at 2 MS/s, 1.2 V rail, transistors | 60 uW (typ) | 58.2 uW (29.1 pJ a slot) | | | power |

The model and the logic:

| Quantity | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Model code minus transistor code at a 1.2 V rail | 2 codes | -1 (68 against 69) | 0 (80 against 80) | -1 (59 against 60) | model |
| Failed checks of the logic bench around the model | 0 | 0 | | | logic |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | reset |
| Worst setup slack of the routed logic, slow and fast with a 5 % derate | 0 ns | 0.154 ns (slow), 0.440 ns (fast) | | | flow |
| Worst hold slack, slow and fast | 0 ns | 0.247 ns (slow), 0.104 ns (fast) | | | flow |
| Routing violations | 0 | 0 | | | flow |

The model figures come from `make model` on commit 12c2efd, where the model is fitted at each corner to block runs on the extracted front end and converts against one transistor conversion on the same netlist (doc/model.rst). The logic figures come from `make logic` on the tree of this README. The logic bench runs the controller and counter around the model at its typical fit (runs/model_fit_typ.txt), and the flow routes them with the kit's stock OpenROAD flow (doc/logic.rst).

The project's own rows, from the plan's budgets:

| Quantity | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Mean round at a 1.32 V rail | 2.7 ns (slow) | 1.76 ns | 2.59 ns | 1.31 ns | conv |
| k fitted to the six codes | 0.0072 to 0.0078 (typ) | 0.00769 | 0.00659 | 0.00895 | codes |
| Local k of the top interval | 0.0095 | 0.00736 | 0.00669 | 0.00919 | codes |
| MUTEX grant at slow | 500 ps | | 552 ps (unmet) | | mutex |
| Energy of one slot at 1.2 V | 20 pJ (typ) | 29.1 pJ (unmet) | | | power |
| Change of k over chain supplies of 0.70 to 1.32 V | 10 % | 4.2 % | 9.2 % | 2.5 % | kstep |
| Charge from vlow_int a round | 6 fC | 7.9 fC (unmet) | 7.1 fC (unmet) | 8.7 fC (unmet) | kstep |
| Arbitrated edge's delay difference falls with vsense | yes | yes | yes | yes | delay |
| Near ties at the MUTEX giving other than one full won or done a round | 0 | 0 | 0 | 0 | ring |
| Sampling time constant into 2.2 pF | 3 ns | 2.04 ns | 2.43 ns | 1.68 ns | switch |
| Drooping rail, shift of vsense against the undrooped run | 1 step | | | -0.009 steps | droop |
| vsense at which the first round ties, minus vlow_int (front alone, extracted) | 2 mV | 0.73 mV | 0.73 mV | 0.42 mV | tie (signoff/front.toml) |
| k at 1.27 V from the model's fit | 0.0095 | 0.00774 | 0.00664 | 0.00910 | model |
| Power at 2 MS/s with the routed logic's share | 60 uW (typ) | 172 uW (58.2 transistors, 113.9 logic, unmet) | | | power, flow record |

Other figures:

- The sag of vlow_int at the deciding launch is 0.25 to 0.47 mV over the 300 samples of `make mc` (plan: 1.5 mV at most).
- The split of the crossing variance by device (runs/crossing_split.csv) puts most of it on the shifters' set devices and the stage-1 PMOS (doc/failures/crossing-split.rst).
- The noise of the crossing is an estimate from .noise at each stage's switching point, not a transient figure, because ngspice has no periodic noise analysis: 0.34 to 1.62 mV rms (`python3 -m liras.noise`, schematic, typical, the MUTEX and the launch left out).
- The slow round at a 1.32 V rail and vsense 1.0 V took 4.44 ns in the first cut and 2.52 ns now (runs/round_trace_slow.csv, `make trace`).
- At the crossings of the specification's ranges (runs/crossings.csv, recorded on commit 8c0292c) every block works; the conversion at 1.32 V takes 263 ns at ss, 1.08 V and 0 C, and 216 ns with fast passives against slow transistors.

## Set-up

```
python3 -m pip install numpy scipy pytest klayout matplotlib
make all
```

`make test` runs the measurement tests and then `signoff run` on each configuration in signoff/. The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45, Verilator, Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Layout

The front end is drawn by layout/front.py from the kit's PCells, in three tiers that follow the ring (doc/front_layout.png). signoff/front.toml judges it alone: the kit's DRC decks, LVS against spice/front.sp, extraction, and the row tie_offset on the extracted cell. Its extracted netlist, wiring included, replaces the schematic front in every bench of signoff/liras.toml. The kit's latch-up rule (LU.b) and its wide-metal spacing rules are judged by that DRC, which runs the kit's main and maximal decks. signoff's hook for a deck of the project's own serves only digital blocks, so no own script of those two rules is written.

![front end layout](doc/front_layout.png)

## Commands

| Command | What it does |
|---|---|
| `make conv VIN=1.15 CORNER=typ` | one conversion on transistors, printing the code, the conversion time and the energy |
| `make corners` | codes, conv and mutex benches at typ, slow and fast, recorded in runs/ |
| `make mc` | the crossing bench over 300 fixed-seed mismatch samples, recorded in runs/ |
| `make delay`, `make ring` | the front end's delay run and the ring's near-tie run at CORNER, recorded in runs/ |
| `make trace` | one round at the slow corner, stage by stage, recorded in runs/round_trace_slow.csv |
| `make crossings` | each block's shortest bench and a 1.32 V conversion at the crossings of the specification's ranges, recorded in runs/crossings.csv |
| `make layout` | build/layout/front.gds, the drawn front end, from layout/front.py (KLayout's Python module and the kit's PCells) |
| `make pex` | extraction of the drawn front end through `signoff extract` |
| `make post` | conv at a 1.32 V rail and codes on the extracted front end at typ, slow and fast, recorded in runs/post_CORNER.csv |
| `make model` | the model bench at typ, slow and fast: block runs, the fit, the model and one transistor conversion at a 1.2 V rail; the fits are recorded in runs/model_fit_CORNER.txt |
| `make sweep` | the model's code curve from 0.85 to 1.32 V in 1 mV steps at each corner, from the recorded fits, into runs/sweep_CORNER.csv |
| `make logic` | the logic bench around the model, the Icarus reset test and the OpenROAD script; the flow's figures are recorded in runs/flow.csv |
| `make datasheet` | doc/datasheet.md and its pictures, from the last `signoff run` of signoff/liras.toml and the records in runs/ |
| `make smoke` | the logic alone in co-simulation with stand-in rounds |
| `make test` | measurement tests, the logic smoke run and sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; front.sp, handshake.sp and liras_core.sp are hierarchy only |
| layout/ | the klayout.db script of the drawn front end and its picture |
| rtl/ | controller, counter, their top, the co-simulation top and the real-number model, in SystemVerilog |
| flow/ | the OpenROAD script of the logic, its configuration and its constraints |
| benches/ | ngspice decks and the SystemVerilog testbenches |
| liras/ | Python measurements that the benches' post scripts run |
| tests/ | tests of those measurements; tests/cases/faults holds the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | small CSV records of the make targets |
| doc/ | design review, design notes and the notes on each design failure |
