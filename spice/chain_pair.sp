* sense and reference chains

.subckt chain_pair ln vsense vlow_int so so_b ro ro_b vss

* sense chain
XMPS1 so ln vsense vsense sg13_lv_pmos w=1.6u l=1.125u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u $ 1.8 um2 for matching, long for flat k and low droop leakage
XMNS1 so ln vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ its crowbar charge rises with vsense and offsets the falling junction charge
XMPS2 so_b so vsense vsense sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ small load on so
XMNS2 so_b so vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u $ small load on so

* reference chain
XMPR1 ro ln vlow_int vlow_int sg13_lv_pmos w=1.6u l=1.125u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u $ matches XMPS1
XMNR1 ro ln vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matches XMNS1
XMPR2 ro_b ro vlow_int vlow_int sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches XMPS2
XMNR2 ro_b ro vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u $ matches XMNS2

.ends chain_pair
