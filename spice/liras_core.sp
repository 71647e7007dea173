.subckt liras_core vdd vss vrail vlow sample start won done

* sampling
xswitch vrail vsense sample vdd vss sample_switch
* 1.1 pF sets k near 0.0072 against the chain's switched capacitance
xcsense vsense vss cap_cmim w=27.08u l=27.08u

* reference decoupling
* 5 pF against the outside 1 kOhm keeps the per-round ripple near 1 mV
xcdec vlow vss cap_cmim w=57.7u l=57.7u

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
