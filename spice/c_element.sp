.subckt c_element a b y vdd vss

* static majority form, no ratioed keeper
XMP1 p1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ switching stack, twice the nmos
XMP2 yb b p1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ switching stack, twice the nmos
XMP3 p2 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ hold path only, small
XMP4 p2 b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ hold path only, small
XMP5 yb y p2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ hold path only, small
XMN1 n1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switching stack
XMN2 yb b n1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switching stack
XMN3 n2 a vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ hold path only, minimum
XMN4 n2 b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ hold path only, minimum
XMN5 yb y n2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ hold path only, minimum

* output stage
XMPO y yb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives clk into the launch stage
XMNO y yb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives clk into the launch stage
.ends c_element
