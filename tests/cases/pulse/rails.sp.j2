rail charge stand-in: ideal rails into RC loads and current pulses
[% import "measure.j2" as measure %]
* 2 V into a discharged 1 pF, 2 pC drawn
vch ch 0 2
rch ch cn 500
cch cn 0 1p

* 1 V into 1 pF held at 3 V, 2 pC taken back
vbk bk 0 1
rbk bk bn 500
cbk bn 0 1p

* 3 V, 2 pC out from 1 ns and 1 pC back from 5 ns
vpl pl 0 3
ipl pl 0 pwl(0 0 1n 0 1.1n 1m 3n 1m 3.1n 0 5n 0 5.1n -0.5m 7n -0.5m 7.1n 0)

* 3 V, 0.2 mA from 9 ns to 11 ns, cut by the window end at 10 ns
vct ct 0 3
ict ct 0 pwl(0 0 9n 0 9.1n 0.2m 11n 0.2m 11.1n 0)

* 1 V, net charge 0.01 pC above and below zero
vab ab 0 1
iab ab 0 pwl(0 0 1n 0 1.1n 1m 3n 1m 3.1n 0 4n 0 4.1n -0.995m 6n -0.995m 6.1n 0)
vbe be 0 1
ibe be 0 pwl(0 0 1n 0 1.1n 0.995m 3n 0.995m 3.1n 0 4n 0 4.1n -1m 6n -1m 6.1n 0)

.ic v(cn)=0 v(bn)=3

.control
[% if saved %]
save [[ saved | join(" ") ]]
[% endif %]
tran 5p 12n 0 5p

[[ measure.window(start, stop) ]]
[[ measure.rail("charge", "i(vch)", "2") ]]
[[ measure.rail("back", "i(vbk)", "1") ]]
[[ measure.rail("pulse", "i(vpl)", "3") ]]
[[ measure.rail("cut", "i(vct)", "3") ]]
[[ measure.rail("above", "i(vab)", "1") ]]
[[ measure.rail("below", "i(vbe)", "1") ]]
[[ measure.power("drawing", ["charge", "pulse", "above"], "10e-9") ]]
[[ measure.power("returning", ["back", "below"], "10e-9") ]]

[% for rail in ("charge", "back", "pulse", "cut", "above", "below") %]
print [[ rail ]]_net_pc [[ rail ]]_drawn_pc [[ rail ]]_return_pc [[ rail ]]_uj
[% endfor %]
print drawing_uw returning_uw
.endc
.end
