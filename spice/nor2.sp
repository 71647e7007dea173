.subckt nor2 a b y vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series pair, wide to keep the rise near the fall
XMPB y b mid vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series pair, wide to keep the rise near the fall
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, fanout of two or three
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, fanout of two or three
.ends nor2
