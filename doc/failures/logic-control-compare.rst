Comparisons in the control block
================================

In the ngspice control language ``>`` and ``<`` redirect output and input, also inside ``let`` and ``if``. The first run of ``benches/cosim_smoke.sp`` wrote files named ``half`` and ``half)`` into the run folder, and every code check failed with a syntax error. The deck now compares with ``gt``, ``lt``, ``eq`` and ``ne`` only.
