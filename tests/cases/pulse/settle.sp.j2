settle stand-in: PWL nodes in place of C1 and a rail that delivers 20 pC
[% import "measure.j2" as measure %]
* 2 V, 10 mA from 1 ns to 3 ns
vr rail 0 2
ir rail 0 pwl(0 0 1n 0 1.1n 10m 3n 10m 3.1n 0)

* 2 V with no load
vidle idle 0 2

* 0.2 V up and down from 1 ns to 5 ns
vup up 0 pwl(0 3 1n 3 5n 3.2 6n 3.2)
vdown down 0 pwl(0 3.2 1n 3.2 5n 3 6n 3)

.control
tran 5p 6n 0 5p

[[ measure.window("0", "6e-9") ]]
[[ measure.rail("rail", "i(vr)", "2") ]]
[[ measure.rail("idle", "i(vidle)", "2") ]]
[[ measure.settle("settle", node, first, second, "1e-11", delivered) ]]
print settle_pct settle_first_v settle_second_v rail_net_pc
.endc
.end
