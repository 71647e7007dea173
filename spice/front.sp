* drawn front end: launch, chains, shifters, request mask, mutex and clk gate

.subckt front vdd vss vrail vsense vlow_int start go ga gb

* launch and race
xlaunch clk ln vrail vdd vss launch
xchains ln vsense vlow_int so ro vss chain_pair
xshifters ln so ro xa xb vdd vss shifter_pair

* request mask
* a request is masked only while the other grant is high, so a pending loser
* is safe only because it resets within about 1.4 ps of the winner, long
* before the winner's grant falls (about 100 ps)
xmask1 gb xa r1 vdd vss mask
xmask2 ga xb r2 vdd vss mask

* arbiter
xmutex r1 r2 ga gb n1 n2 vdd vss mutex

* clk
xgainv ga ga_b vdd vss inv
xgbinv gb gb_b vdd vss inv
xclk xa xb ga_b gb_b n1 n2 go start clk vdd vss clk_gate

.ends front
