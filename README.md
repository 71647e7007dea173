# LIRAS

LIRAS is a fast on-die supply sensor for a processor's DVFS loop, in IHP SG13G2. The sensed rail is sampled onto a sense capacitor, Csense, which then supplies a short inverter chain. A matched chain runs from the reference node vlow_int. Every rising edge of the launch clock races down both chains, and a MUTEX with a metastability filter decides which arrives first. While the sense chain wins, the round is counted, and the chain's switched capacitance Cp takes one step of charge from Csense, so after n rounds

    V_sense = V_high (1 - k)^n,   k = Cp / (Csense + Cp).

The first round that the reference chain wins ends the conversion. Only rising clock edges are arbitrated, the loser's request is masked from the MUTEX as soon as the grant is latched, and the clock falls only after both chains have delivered their edge and a grant is latched. A near tie therefore stays inside the MUTEX, and the counter only ever sees full, latched round pulses.

```
 vrail ──[sample_switch]──┬── vsense ──┐
                          Csense       │        ┌──────────[launch]◄── clk ◄──┐
                                       ▼        ▼                             │
                                  ┌─────────────────┐   so,so_b  ┌──────────────┐  ra  ┌───────────────────┐
 vlow ──1k──┬── vlow_int ────────►│   chain_pair    ├───────────►│ shifter_pair ├─────►│ handshake:         │── won ──► counter
 (bench)    Cdec                  │ sense │ reference│  ro,ro_b   │              ├─────►│ mutex, masking,    │── done ─► controller
                                  └─────────────────┘            └──────────────┘  rb  │ won/done latches,  │
                                                                                       │ C-element clk      │── clk ──┘
                                                                              start ──►└───────────────────┘
```

## Results

Figures from the transistor schematic with estimated wire loads (no layout exists yet), at the typical corner (tt, 1.2 V, 27 C) unless a corner is named. Each names the bench that made it. The figures at every corner, and the rows not yet met, are printed by `signoff run signoff/liras.toml`, and the unmet rows stand in signoff/pending.

| Quantity | Limit | Value | Run |
|---|---|---|---|
| Code at 1.15 V, minus rounds counted on the waveform | -1 to 1 codes | -1 (code 68) | conv, vin 1.15 V, schematic |
| Start to done at a 1.32 V rail | 300 ns | 256 ns | conv, vin 1.32 V, schematic |
| Codes at 0.85 to 1.32 V in 94 mV steps | rising | 28, 42, 55, 66, 77, 86 | codes, schematic |
| Largest mean step | 15 mV | 10.4 mV | codes, schematic |
| Distance of the codes from the discharge law | 1 code | 1.16 codes (unmet) | codes, schematic |
| Step at 1.32 V (stretch) | 10 mV | 9.3 mV | codes, schematic |
| Power at 2 MS/s, 1.2 V rail, transistors | 60 uW | 48 uW | power, schematic |
| Crossing minus 0.70 V, nominal | see mismatch row | 1.1 mV | crossing, schematic, no mismatch |

## Set-up

```
python3 -m pip install numpy scipy pytest matplotlib
make all
```

`make test` runs the measurement tests and then `signoff run` on each configuration in signoff/. The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45, Verilator and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make conv VIN=1.15 CORNER=typ` | one conversion on transistors, printing the code, the conversion time and the energy |
| `make corners` | codes, conv and mutex benches at typ, slow and fast, recorded in runs/ |
| `make mc` | the crossing bench over 300 fixed-seed mismatch samples, recorded in runs/ |
| `make delay`, `make ring` | the front end's delay run and the handshake ring run, recorded in runs/ |
| `make test` | measurement tests and sign-off |

`make layout`, `make pex`, `make post`, `make model`, `make sweep`, `make logic` and `make datasheet` are not built yet and stop with an error. signoff/pending lists them.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; liras_core.sp and handshake.sp are hierarchy only |
| rtl/ | controller, counter and the co-simulation top, in SystemVerilog |
| benches/ | ngspice decks |
| liras/ | Python measurements that the benches' post scripts run |
| tests/ | tests of those measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | small CSV records of the make targets |
| doc/ | design review, design notes and the notes on each design failure |
