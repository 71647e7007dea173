* launch driver, clk to the rail domain, inverted

.subckt launch clk ln vrail vdd vss

* clk complement
XMP1 clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives the predriver pair
XMN1 clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the predriver pair

* predriver
* both devices take clk_b, so they never conduct together. With the rail 0.24 v above
* vdd the pull-up stands 0.24 v short of its source and leaks about 1.6 ua at ff and
* 110 c while clk is low; the pull-down holds drive within 3 mv of ground.
* A pull-up gated from a rail-domain shifter stayed on until the shifter flipped and
* fought the pull-down for about 42 fc a round.
XMP4 drive clk_b vrail vrail sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ launches ln about 0.2 ns sooner than the shifter did at a 0.85 v rail, slow
XMN4 drive clk_b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ sets ln's rise, which traps stage-1 channel charge: at 3 um the fast rise raised k at high rails and code_relation missed at slow

* ln driver
XMP5 ln drive vrail vrail sg13_lv_pmos w=12.0u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u $ a fast rise at the lowest rail leaves about the stage-1 channel charge that the highest does, so k follows the rail little
XMN5 ln drive vss vss sg13_lv_nmos w=3.0u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ sharp falling ln limits crowbar charge in stage 1

.ends launch
