.subckt sr_latch s r q qb vdd vss

* q side
XMPR mq r vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series pair, wide to keep the rise near the fall
XMPQ q qb mq vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series pair, wide to keep the rise near the fall
XMNR q r vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, outside loads go through an inverter
XMNQ q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, outside loads go through an inverter

* qb side
XMPS mqb s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series pair, wide to keep the rise near the fall
XMPB qb q mqb vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series pair, wide to keep the rise near the fall
XMNS qb s vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, outside loads go through an inverter
XMNB qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, outside loads go through an inverter
.ends sr_latch
