sg13_hv_nmos drain current at one operating point
vg g 0 1.5
vd d 0 0.1
xm1 d g 0 0 sg13_hv_nmos w=1u l=0.6u ng=1

.control
op
let drain_ua = -i(vd)*1e6
print drain_ua
.endc
.end
