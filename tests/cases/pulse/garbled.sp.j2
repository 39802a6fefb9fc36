garbled figure stand-in: a rail that delivers 2 pC and a figure line of the test's choosing
[% import "measure.j2" as measure %]
vr rail 0 2
ir rail 0 pwl(0 0 1n 0 1.1n 1m 3n 1m 3.1n 0)

.control
tran 5p 4n 0 5p

[[ measure.window("0", "4e-9") ]]
[[ measure.rail("rail", "i(vr)", volts) ]]
print rail_net_pc rail_uj
[% if line %]
echo "[[ line ]]"
[% endif %]
.endc
.end
