Clock tree on won
=================

The first routed run of the logic built a clock tree on won as on the bench
clock. At the slow corner the setup slack was -0.104 ns, and the power 174 uW,
about 38 uW of it in won's six buffers. won reaches only the prescaler, the
carry latch and its gate, and the tree's buffers delayed the carry latch's
enable against the gate that it holds, inside the 0.59 ns that won is low.

Fix: only the bench clock and the controller's gated clock get a tree
(flow/config.mk). The setup slack is then 0.154 ns at slow and 0.440 ns at
fast, and the power 113.9 uW (doc/logic.rst).
