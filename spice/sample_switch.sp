* sampling switch, vrail onto the sense capacitor

.subckt sample_switch vrail vsense sample vdd vss

* sample complement
XMP1 sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives one shifter input
XMN1 sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives one shifter input

* pmos gate in the rail domain
XMN2 gate_p sample vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ overpowers the pull-up with vrail 0.24 v above vdd
XMN3 gate_q sample_b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matches XMN2
XMP2 gate_p gate_q vrail well sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ weak cross-coupled load
XMP3 gate_q gate_p vrail well sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ weak cross-coupled load

* well selector
XMP4 well vsense vrail well sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ only charges the well
XMP5 well vrail vsense well sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ only charges the well

* transmission gate
XMP6 vsense gate_p vrail well sg13_lv_pmos w=3.0u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ r_on x 1.1 pf about 1.4 ns at a 0.85 v rail and 1.08 v core
XMN4 vsense sample vrail vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ cancels part of the pmos charge injection

.ends sample_switch
