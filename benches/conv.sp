LIRAS one conversion on transistors
.include benches/harness.sp

* sensed rail through its source impedance
vrail rail_src 0 pwl(0 0 10n {vin})
rrail rail_src vrail 10

* one slot: enable is seen two clocks late and dropped before the slot ends
venable enable_src 0 pwl(0 0 40n 0 40.1n {vdd} 110n {vdd} 110.1n 0)
renable enable_src enable 50

.tran 5p 700n 0 20p
.control
run
write conv.raw
.endc
.end
