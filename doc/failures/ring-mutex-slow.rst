MUTEX grant too slow at the slow corner
=======================================

With NAND devices of 0.8 um and filter PMOS devices of 1.2 um the grant came
806 ps after the later of two requests 1 ps apart at ss, 1.08 V and 0 C
(a MUTEX test deck with buffered requests, and 789 ps in benches/mutex.sp),
against the limit of 600 ps. At 1.08 V and 0 C both devices of the NAND are
close to threshold at the metastable point, so the resolution time constant
is long, and the filter gates added to the latch node capacitance.

The NAND devices are now 1.6 um and the filter devices 0.6 um (PMOS) and
0.2 um (NMOS), which gives 570 ps in benches/mutex.sp at the slow corner.
Placing the cross-coupled NMOS next to vss instead of the request NMOS made no
difference (813 ps). The margin is small, and a faster MUTEX at 1.08 V needs
more than sizing.
