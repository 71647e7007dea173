done set during power-up
========================

In the first ring testbench start rose 0.5 ns after the vdd ramp. At the slow
corner the ring had not settled by then: clk had come up high, both requests
had risen, and when the sense request fell first the MUTEX granted the still
pending reference request. done was set before the first real round, and the
conversion ended at once.

start low resets done and holds clk low, so the ring settles by itself, but
only if start stays low until the power-up round has ended. The testbenches
now raise start 2.5 ns (ring) and 1.5 ns (MUTEX, with no clk loop) after the
start of the ramp. In the circuit the controller raises start several bench
clocks after reset, which leaves ample time.
