LIRAS one conversion on transistors
.include spice/sample_switch.sp
.include spice/launch.sp
.include spice/chain_pair.sp
.include spice/shifter_pair.sp
.include spice/mutex.sp
.include spice/c_element.sp
.include spice/sr_latch.sp
.include spice/nor2.sp
.include spice/inv.sp
.include spice/handshake.sp
.include spice/liras_core.sp
.include benches/harness.sp

* sensed rail through its source impedance
vrail rail_src 0 pwl(0 0 10n {vin})
rrail rail_src vrail 10

* one slot: enable is seen two clocks late and dropped before the slot ends
venable enable_src 0 pwl(0 0 40n 0 40.1n {vdd} 110n {vdd} 110.1n 0)
renable enable_src enable 50

.tran 5p 700n 0 20p
.save v(vdd) v(rail_src) v(vlow_src) v(vlow_int) v(sample) v(start) v(done) v(won)
+ v(xcore.clk) v(xcore.vsense) v(valid) v(invalid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) i(vdd) i(vrail) i(vlow)
.control
run
write conv.raw v(vdd) v(rail_src) v(vlow_src) v(vlow_int) v(sample) v(start) v(done) v(won) v(xcore.clk) v(xcore.vsense) v(valid) v(invalid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd) i(vrail) i(vlow)
.endc
.end
