Launch predriver raising k at high rails
========================================

The launch's predriver was rebuilt so that both devices take clk_b, which
removes the pull-up's fight with the pull-down (doc/energy.rst). With the
pull-down kept at 3 um, the sign-off run of signoff/liras.toml on 43fea16
(extracted front) missed two rows that had been met:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - With the 3 um pull-down
   * - code_relation at slow
     - 0.752 codes
     - 1.332 codes (limit 1)
   * - k_typical
     - 0.00769
     - 0.007869 (limit 0.0078)

The codes at slow fell from 30, 46, 59, 72, 84 and 95 to 30, 45, 58, 70, 82
and 92, so k rose more at high rails than at low ones.

Cause: the pull-down sets ln's rise, which turns the stage-1 PMOS off. A
fast rise leaves more of the PMOS's channel charge on the chain output, where
the reset NMOS takes it to ground (front-k-rail.rst). Without the fight the
rise was faster than before, and more so at a high rail, so the charge drawn
from vsense a round grew with the rail. In scratch runs at slow (schematic,
vsense 1.0 V) it rose by 5.9 % from a 0.85 to a 1.32 V rail against 5.3 %
before.

Fix: the pull-down is 0.6 um, which brings ln's rise back near its old speed
and the rise of the charge over the rail to 5.3 % at slow and typical (5.3
and 5.5 % before), while ln still falls 70 to 300 ps sooner than with the
shifter. A 0.8 um pull-down gave 5.4 %, and the sign-off run on 0ce08f5 missed
code_relation at slow with 1.151 codes. With 0.6 um the codes bench gave 0.818
codes at slow, 0.295 at typical and 0.561 at fast.
