* matched level shifters, chain domain to vdd

.subckt shifter_pair so so_b ro ro_b ra rb vdd vss

* sense side
XMNA1 xa so vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ pulls xa with only 0.7 v of gate drive
XMNA2 ya so_b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matches XMNA1
XMPA1 pxa so vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ input starves the pull-up it fights
XMPA2 xa ya pxa vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ cross-coupled load
XMPA3 pya so_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ input starves the pull-up it fights
XMPA4 ya xa pya vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ cross-coupled load
XMPA5 ra xa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ drives about 6 ff on the rising edge
XMNA5 ra xa vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ falling edge is not arbitrated

* reference side
XMNB1 xb ro vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matches XMNA1
XMNB2 yb ro_b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matches XMNA2
XMPB1 pxb ro vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches XMPA1
XMPB2 xb yb pxb vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches XMPA2
XMPB3 pyb ro_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches XMPA3
XMPB4 yb xb pyb vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches XMPA4
XMPB5 rb xb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ matches XMPA5
XMNB5 rb xb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches XMNA5

.ends shifter_pair
