Stage-1 columns pulled under the clk tier
=========================================

When the launch lost its rail-domain shifter, the launch tier narrowed, and
the stage-1 columns with their so and ro risers moved 1.56 um towards the
axis, under the clk tier, whose wiring is not mirrored. The tie offset of the
extracted front rose from 0.77 to 1.39 mV at typical (signoff/front.toml),
and the sign-off run of signoff/liras.toml on 136a333 missed
crossing_mismatch: mean and 3 sigma over its 30 samples reached 20.4 mV
against 20 mV. Over 90 samples (`signoff sim signoff/liras.toml crossing
--samples 90`) the sigma was 5.89 mV with a mean of 2.05 mV, against 4.84 mV
over the 300 samples of the front before the change.

Cause: the risers of so and ro and the stage-1 drains came to lie beside the
clk tier's unmirrored lines, which load the two sides differently.

Fix: the stage-1 columns stay 6.1 um out, as before. The tie offset is
0.65 mV at typical, and 60 samples give a sigma of 4.90 mV and a mean of
0.29 mV (mean and 3 sigma 15.0 mV). The launch tier is wider than it needs
to be, which costs about 3 um of width on each side.
