.subckt handshake ra rb start clk won done vdd vss

* request masking
xrainv ra ra_b vdd vss inv
xrbinv rb rb_b vdd vss inv
xmask1 ra_b done r1 vdd vss nor2
xmask2 rb_b won r2 vdd vss nor2

* arbiter
xmutex r1 r2 ga gb vdd vss mutex

* won latch
* the reset drops on the first request, ahead of ga, and waits for ga as well
* as both requests before it rises again
xanyreq ra rb req_idle vdd vss nor2
* start low holds busy low, so won also resets once ga has fallen
xbusy req_idle start_b busy vdd vss nor2
xwonreset busy ga won_reset vdd vss nor2
xwon ga won_reset won_set won_b vdd vss sr_latch
xwonout won_b won vdd vss inv

* pin-swapped copies load ra and rb, and ra_b and rb_b, alike, so that the
* ring adds almost no skew between the chains
xanyreq_mirror rb ra req_idle_mirror vdd vss nor2
xboth_mirror rb_b ra_b both_low_mirror vdd vss c_element

* done latch
xstartinv start start_b vdd vss inv
xdone gb start_b done_set done_b vdd vss sr_latch
xdoneout done_b done vdd vss inv

* clk generation
xhold done_set start_b hold vdd vss nor2
xstopinv hold stop vdd vss inv
xgo won_set stop go vdd vss nor2
xboth ra_b rb_b both_low vdd vss c_element
xclk both_low go clk vdd vss c_element
.ends handshake
