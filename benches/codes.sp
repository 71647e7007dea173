LIRAS codes at six rail levels, back to back
.include benches/harness.sp

* sensed rail through its source impedance
* each level is set 10 ns before its slot samples, after the last capture
vrail rail_src 0 pwl(0 0 10n 0.85 627.5n 0.85 628.5n 0.944 1127.5n 0.944 1128.5n 1.038
+ 1627.5n 1.038 1628.5n 1.132 2127.5n 1.132 2128.5n 1.226 2627.5n 1.226 2628.5n 1.32)
rrail rail_src vrail 10

* six slots from 137.5 ns; enable falls inside the sixth
venable enable_src 0 pwl(0 0 30n 0 30.1n {vdd} 2700n {vdd} 2700.1n 0)
renable enable_src enable 50

.tran 5p 3160n 0 20p
.control
run
write codes.raw
.endc
.end
