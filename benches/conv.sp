LIRAS one conversion on transistors
.include benches/harness.sp

* The routed logic loads won with 16 fF and done with 7 fF, pins and wire
* (report_net on the routed design), where the harness has 2 fF each. The
* won_clock row reads the won pulse at these pins.
cwon_routed won 0 14f
cdone_routed done 0 5f

* sensed rail through its source impedance
vrail rail_src 0 pwl(0 0 10n {vin})
rrail rail_src vrail 10

* one slot: enable rises before the first clock edge and falls before the
* slot's edge 8, at which the controller reads it for the next slot
venable enable_src 0 pwl(0 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0)
renable enable_src enable 50

.tran 5p 700n 0 20p
.control
run
write conv.raw
.endc
.end
