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

* supplies ramp from 0 while the logic holds start low
vdd vdd 0 pwl(0 0 10n {vdd})
vdd_logic vdd_logic 0 pwl(0 0 10n {vdd})
vlow vlow_src 0 pwl(0 0 10n 0.70)
rlow vlow_src vlow_int 1k

* bench clock, 20 MHz, and reset
* the first edge comes after reset and enable rise, so that the synchronisers
* fill on edges 1 and 2 and the first slot begins on edge 3 at 137.5 ns
vclock clock_src 0 pulse(0 {vdd} 37.5n 100p 100p 24.9n 50n)
rclock clock_src clock 50
vreset reset_src 0 pwl(0 0 30n 0 30.1n {vdd})
rreset reset_src reset_n 50

* logic, co-simulated
* every bridge and the co-simulation get explicit delays, since XSPICE
* defaults to 1 ns
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
.model logic d_cosim simulation="$ROOT/build/cosim/liras_logic.so" delay=100p
abridge_in [won done enable reset_n clock] [won_d done_d enable_d reset_n_d clock_d] to_logic
alogic [won_d done_d enable_d reset_n_d clock_d] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d invalid_d clear_n_d start_d sample_d] logic
abridge_out [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d invalid_d start_d sample_d] [code7 code6 code5 code4 code3 code2 code1 code0 valid invalid start_logic sample_logic] from_logic

* logic outputs into the core through transistor buffers
xbuffer1 sample_logic sample_b vdd_logic 0 inv
xbuffer2 sample_b sample vdd_logic 0 inv
xbuffer3 start_logic start_b vdd_logic 0 inv
xbuffer4 start_b start vdd_logic 0 inv

* the core
xcore vdd 0 vrail vlow_int sample start won done liras_core

* logic input loads
cwon won 0 2f
cdone done 0 2f

* saved for the measurements
.save v(vdd) v(rail_src) v(vlow_src) v(vlow_int) v(sample) v(start) v(done) v(won)
+ v(vrail) v(xcore.xfront.clk) v(xcore.vsense) v(valid) v(invalid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) i(vdd) i(vrail) i(vlow)
