crossing stand-in: phase sources as the bench writes them and PWL ramps on the nodes they sample
[% import "measure.j2" as measure %]
.param vh=4 vm=2 vl=1

* up rises and down falls 1 V per ns
vup up 0 pwl(0 0 20n 20)
vdown down 0 pwl(0 20 20n 0)

* phase sources, dl from the run's header
[% for phase, points in phases %]
v[[ phase.name ]] [[ phase.name ]] 0 pwl(
[% for time, level in points %]
+ {[[ time ]]} {[[ level ]]}
[% endfor %]
+ )
[% endfor %]

* a source that holds its lower level
vflat flat 0 {vm}

.control
tran 5p 20n 0 5p
let vh = 4
let vm = 2
let vl = 1

[[ measure.at_crossing("value_v", node, source, level, edge, start, stop) ]]
.endc
.end
