LIRAS power converting at 2 MS/s with a 1.2 V rail
.include benches/harness.sp

* sensed rail through its source impedance
vrail rail_src 0 pwl(0 0 10n 1.2)
rrail rail_src vrail 10

* four slots from 137.5 ns; enable falls inside the fourth
venable enable_src 0 pwl(0 0 30n 0 30.1n {vdd} 1700n {vdd} 1700.1n 0)
renable enable_src enable 50

* the logic's inputs, which drive the routed netlist's own simulation
.save v(clock) v(reset_n) v(enable)

.tran 5p 2160n 0 20p
.control
run
write power.raw
.endc
.end
