.subckt inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the nmos for even edges
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, fanout of two or three
.ends inv
