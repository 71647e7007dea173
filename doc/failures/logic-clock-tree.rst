Clock tree on the bench clock
=============================

The first power bench run of the 20 MHz logic (``signoff sim
signoff/liras.toml power --corner typ``, with clk, gated_clk and capture_clk
in CTS_ARGS) gave 56.6 uW for the routed logic, 28.3 pJ a slot against the
energy plan's 23.3 pJ. Read again in OpenSTA with ``report_power -instances``
on the bench's own VCD, parasitics and Liberty copy, about 6 uW of it was the
bench clock's tree: seven buffers, two delay buffers and two load cells for
eight clk pins (the four synchroniser registers, the two gate latches and the
AND and OR gates of the two controller gates). They switch at every bench
clock whatever the slot does.

Cause: TritonCTS split the clk pins into a tree for the registers and one for
the gates and latches, and balanced the two with delay buffers. Eight pins
within a block of about 60 um need no tree at 50 ns.

Fix: clk is left out of CTS_ARGS (flow/config.mk), so its pins are driven
from the port. The flow then has 121 cells instead of 131, the clk port's
net grows from 10.8 to 34.0 fF, and the worst hold slack at the fast corner
falls from 0.104 to 0.058 ns (enable_sync[1] to sample, clk into
gated_clk). The power bench gives 51.3 uW for the logic, 25.6 pJ a slot
(doc/logic.rst).
