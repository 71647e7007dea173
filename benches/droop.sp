LIRAS conversion at a drooping rail against the same conversion at a steady rail
.include spice/sample_switch.sp
.include spice/launch.sp
.include spice/chain_pair.sp
.include spice/shifter_pair.sp
.include spice/mutex.sp
.include spice/clk_gate.sp
.include spice/sr_latch.sp
.include spice/nor2.sp
.include spice/inv.sp
.include spice/mask.sp
.include spice/front.sp
.include spice/handshake.sp
.include spice/liras_core.sp

.options method=gear reltol=1e-4

* supplies ramp from 0 with start low
vdd vdd 0 pwl(0 0 10n {vdd})
vdd_logic vdd_logic 0 pwl(0 0 10n {vdd})

* two rails through their source impedance
* the drooping rail steps 100 mV down 20 ns after start
vrail_steady rail_steady_src 0 pwl(0 0 10n 1.32)
rrail_steady rail_steady_src rail_steady 10
vrail_droop rail_droop_src 0 pwl(0 0 10n 1.32 135n 1.32 136n 1.22)
rrail_droop rail_droop_src rail_droop 10

* each core has its own reference through 1 kOhm
vlow_steady vlow_steady_src 0 pwl(0 0 10n 0.70)
rlow_steady vlow_steady_src vlow_steady 1k
vlow_droop vlow_droop_src 0 pwl(0 0 10n 0.70)
rlow_droop vlow_droop_src vlow_droop 1k

* one slot's sample and start from the bench, through the logic's buffers,
* one buffer pair a core: one clock of sampling, one open before start
vsample sample_src 0 pwl(0 0 15n 0 15.05n {vdd} 65n {vdd} 65.05n 0)
vstart start_src 0 pwl(0 0 115n 0 115.05n {vdd})
rsample sample_src sample_in 100
rstart start_src start_in 100
xbuffer1 sample_in sample_steady_b vdd_logic 0 inv
xbuffer2 sample_steady_b sample_steady vdd_logic 0 inv
xbuffer3 start_in start_steady_b vdd_logic 0 inv
xbuffer4 start_steady_b start_steady vdd_logic 0 inv
xbuffer5 sample_in sample_droop_b vdd_logic 0 inv
xbuffer6 sample_droop_b sample_droop vdd_logic 0 inv
xbuffer7 start_in start_droop_b vdd_logic 0 inv
xbuffer8 start_droop_b start_droop vdd_logic 0 inv

* the two cores
xsteady vdd 0 rail_steady vlow_steady sample_steady start_steady won_steady done_steady liras_core
xdroop vdd 0 rail_droop vlow_droop sample_droop start_droop won_droop done_droop liras_core
cwon_steady won_steady 0 2f
cdone_steady done_steady 0 2f
cwon_droop won_droop 0 2f
cdone_droop done_droop 0 2f

.tran 5p 450n 0 20p
.save v(vdd) v(rail_steady) v(rail_droop) v(vlow_steady) v(vlow_droop)
+ v(sample_steady) v(start_steady) v(won_steady) v(done_steady)
+ v(sample_droop) v(start_droop) v(won_droop) v(done_droop)
+ v(xsteady.xfront.clk) v(xsteady.vsense) v(xdroop.xfront.clk) v(xdroop.vsense)
.control
run
write droop.raw
.endc
.end
