.subckt liras_core vdd vss vrail vlow sample start won done

* sampling
xswitch vrail vsense sample vdd vss sample_switch
* 2.1 pF sets k near 0.0072 against the 15 fF that the sense chain, its
* shifter and their wires switch each round
xcsense vsense vss cap_cmim w=37.5u l=37.5u

* reference decoupling
* equal to Csense, so that both chain supplies dip alike while the edges race
* (a 5 pF Cdec left the sense supply dipping more and moved the crossing
* 2.9 mV above vlow_int)
xcdec vlow vss cap_cmim w=37.5u l=37.5u

* launch and chains
xlaunch clk ln vrail vdd vss launch
xchains ln vsense vlow so so_b ro ro_b vss chain_pair
xshifters so so_b ro ro_b ra rb vdd vss shifter_pair

* handshake ring
xring ra rb start clk won done vdd vss handshake

* estimated wire loads
* both halves of each matched pair carry the same load, so they add to Cp but
* not to the crossing offset
cwire_ln ln vss 5f
cwire_clk clk vss 3f
cwire_vsense vsense vss 4f
cwire_so so vss 1.5f
cwire_so_b so_b vss 1.5f
cwire_ro ro vss 1.5f
cwire_ro_b ro_b vss 1.5f
cwire_ra ra vss 2f
cwire_rb rb vss 2f
cwire_won won vss 2f
cwire_done done vss 2f
.ends liras_core
