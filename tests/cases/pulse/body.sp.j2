body forward stand-in: one device's bulk against its own diffusions
[% import "measure.j2" as measure %]
* the NMOS bulk passes its drain by 0.2 V and its source by 0.7 V at 2 ns
vb b 0 pwl(0 0 1n 0 2n 1.2 3n 0 4n 0.8 5n 0 6n 0)
vd d 0 1
vs s 0 0.5
vg g 0 0

.control
tran 10p 6n
[[ measure.body_forward("mn2_well_forward_v", device) ]]
print mn2_well_forward_v
.endc
.end
