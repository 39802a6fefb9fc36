crowbar stand-in on a kit NMOS whose drain swings below its source
[% import "measure.j2" as measure %]
* drain from 0.5 V to -0.5 V at 2.1 ns, body 2 V down so that no junction conducts
vz z 0 0
von on 0 1
vg g 0 3
vb b 0 -2
vd d 0 pwl(0 0.5 2n 0.5 2.2n -0.5 4n -0.5)
xm d g z b sg13_hv_nmos w=2u l=0.6u ng=1

* source side far larger than the sink
isupply 0 supply 10m
vsupply supply 0 0

.control
save d g z b on supply vd#branch vsupply#branch @n.xm.nsg13_hv_nmos[ids]
tran 5p 4n 0 5p

[[ measure.window("0", "4e-9") ]]

* drain current from the ammeter, forward and both ways
let drain_i = -i(vd)
let forward_q = integ((drain_i + abs(drain_i)) / 2 * win)
let both_q = integ(abs(drain_i) * win)
let forward_pc = forward_q[length(forward_q) - 1] * 1e12
let both_pc = both_q[length(both_q) - 1] * 1e12
meas tran ids_forward find @n.xm.nsg13_hv_nmos[ids] at=1e-9
meas tran drain_forward find drain_i at=1e-9
meas tran ids_reverse find @n.xm.nsg13_hv_nmos[ids] at=3e-9
meas tran drain_reverse find drain_i at=3e-9

[[ measure.crowbar("masked", "i(vsupply)", [("@n.xm.nsg13_hv_nmos[ids]", "d", "z")], "1e-12") ]]
[[ measure.crowbar("unmasked", "i(vsupply)", [("@n.xm.nsg13_hv_nmos[ids]", "on", "z")], "1e-12") ]]
print forward_pc both_pc masked_pc unmasked_pc
.endc
.end
