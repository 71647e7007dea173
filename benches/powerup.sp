LIRAS power-up, rail at 1.32 V while the core supply ramps from 0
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

* supplies
* vdd stands at 0 for the first 50 ns, then ramps over 1 us
vdd vdd 0 pwl(0 0 50n 0 1050n {vdd})
vrail rail_src 0 1.32
rrail rail_src vrail 10
vlow vlow_src 0 0.70
rlow vlow_src vlow_int 1k

* logic held low
vstart start 0 0
vsample sample 0 0

xcore vdd 0 vrail vlow_int sample start won done liras_core
cwon won 0 2f
cdone done 0 2f

.save v(vdd) i(vrail) i(vdd)
.tran 100p 1100n 0 1n

.control
set num_threads=1
run
let rail_ua = -i(vrail)*1e6
let core_ua = -i(vdd)*1e6
meas tran rail_idle_ua avg rail_ua from=0 to=50n
meas tran rail_peak_ua max rail_ua from=50n to=1050n
meas tran peak_at max_at rail_ua from=50n to=1050n
meas tran vdd_at_peak_v find v(vdd) at=peak_at
meas tran core_end_ua avg core_ua from=1050n to=1100n
.endc
.end
