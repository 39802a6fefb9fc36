crowbar stand-in on a kit NMOS whose ids is not saved
[% import "measure.j2" as measure %]
vz z 0 0
vg g 0 3
vd d 0 0.5
xm d g z z sg13_hv_nmos w=2u l=0.6u ng=1
isupply 0 supply 10m
vsupply supply 0 0

.control
save d g z supply vsupply#branch
tran 5p 2n 0 5p

[[ measure.window("0", "2e-9") ]]
[[ measure.crowbar("crowbar", source, sinks, "1e-12") ]]
print crowbar_pc
.endc
.end
