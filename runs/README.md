# Recorded runs

Small CSV records written by make targets. Each file is generated; rerun its
target to remake it. All figures are from the transistor schematic with
estimated wire loads; no extracted layout exists yet.

| File | Generator | What it holds |
|---|---|---|
| delay_typ.csv | `make delay CORNER=typ` (benches/delay.sp) | sense and reference path delay of chain_pair plus shifter_pair, vsense 0.69 to 1.32 V against 0.70 V, vrail 0.85 and 1.32 V, rising and falling edges |
| ring_typ.csv | `make ring CORNER=typ` (benches/ring.sp) | handshake ring with chain edges 0.01, 0.1 and 1 ps apart in both orders: clk period, won and done pulses and runts a round |
| corners_*_CORNER.csv | `make corners` | values.csv of the codes, conv and mutex benches at each corner (not recorded yet) |
| mc_crossing.csv | `make mc` | crossing over 300 mismatch samples (not recorded yet) |
