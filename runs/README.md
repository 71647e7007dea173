# Recorded runs

Small CSV records written by make targets and scripts. Each file is generated; rerun its
generator to remake it. Unless a row says otherwise, figures come from the transistor
circuit with the drawn front end extracted (Magic, capacitance only) and the other blocks
as schematic. The commit column names the tree each record was made on; the front end
changed after some of them in the sizes that the design notes give.

| File | Generator | Commit | What it holds |
|---|---|---|---|
| delay_typ.csv | `make delay CORNER=...` (benches/delay.sp) | 8c0292c | sense and reference delay of launch, chain_pair and shifter_pair with their loads (schematic with the drawn wiring's values as loads), vsense 0.69 to 1.32 V against 0.70 V, vrail 0.85 and 1.32 V |
| ring_fast.csv | `make ring CORNER=...` (benches/ring.sp) | 8c0292c | front end and ring with requests 0.01, 0.1 and 1 ps apart at the MUTEX in both orders: rounds, won and done pulses, runts |
| round_trace_slow.csv | `make trace` (benches/trace.sp), slow corner, vrail 1.32 V, vsense 1.0 V | 8c0292c (now rows), e2df96f (first_cut rows) | each event of the tenth round and its time after clk rises; the `first_cut` rows were made once by a deck of the same form on the netlist of commit e2df96f (schematic with its estimated wire loads), which is not kept, and `make trace` keeps them |
| crossing_split.csv | `python3 -m liras.split` | 2b79baf | the crossing shift that each race device's threshold, width and length sigma gives, and its share of the variance (schematic, typical) |
| crossings.csv | `make crossings` (benches/crossings.toml) | 05cf81c | the rows of each block's shortest bench (schematic with the drawn wiring's values as loads) and of a 1.32 V conversion (extracted front) at the crossings of the specification's ranges, ff, 1.32 V and 0 C among them |
| corners_BENCH_CORNER.csv | `make corners` | 2b79baf | values.csv of the codes, conv and mutex benches at each corner |
| mc_crossing.csv, mc_crossing_samples.csv | `make mc` | 10185bb | the crossing row over 300 mismatch samples, and each sample's crossing, sag and offset from vlow_int |
| post_CORNER.csv | `make post` | 2b79baf | conv at a 1.32 V rail and codes at each corner |
| model_CORNER.csv, model_fit_CORNER.txt, model_levels_CORNER.csv | `make model` | 665ab21 | the model_agreement row, the fitted parameters of rtl/liras_model.sv, and the charge, round and request skew of each vsense level of the fit's block run (model bench, extracted front) |
| sweep_CORNER.csv | `make sweep` (`python3 -m liras.sweep`) from model_fit_CORNER.txt | 665ab21 | the model's code from 0.85 to 1.32 V in 1 mV steps, with the step of each code and the residual against the discharge law (model) |
| flow.csv | `make logic` (flow/run.sh) | 05cf81c | slack at the slow and fast corners and routing violations of the routed controller and counter |
| powerup.csv | `make powerup` (benches/powerup.sp) | 665ab21 | the rail's current with vdd at 0 and its peak while vdd ramps from 0 over 1 us, with the sense rail at 1.32 V and start and sample low, and vdd at that peak |
