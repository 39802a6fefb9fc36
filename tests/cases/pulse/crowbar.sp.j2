crowbar stand-in: current pulses through 0 V ammeters, fixed and switching masks
[% import "measure.j2" as measure %]
* 1 mA, 0.4 mA, 0.3 mA and 0.5 mA from 1 ns to 3 ns
ione 0 one pwl(0 0 1n 0 1.1n 1m 3n 1m 3.1n 0)
vone one 0 0
ismall 0 small pwl(0 0 1n 0 1.1n 0.4m 3n 0.4m 3.1n 0)
vsmall small 0 0
ilow 0 low pwl(0 0 1n 0 1.1n 0.3m 3n 0.3m 3.1n 0)
vlow low 0 0
imid 0 mid pwl(0 0 1n 0 1.1n 0.5m 3n 0.5m 3.1n 0)
vmid mid 0 0

* 1 mA from 1 ns to 3 ns through an ammeter turned round
irev 0 rev pwl(0 0 1n 0 1.1n 1m 3n 1m 3.1n 0)
vrev 0 rev 0

* 0.5 mA from 2 ns to 4 ns
ilate 0 late pwl(0 0 2n 0 2.1n 0.5m 4n 0.5m 4.1n 0)
vlate late 0 0

* mask levels, drop passes 0 V at 2 ns
vz z 0 0
von on 0 1
vdrop drop 0 pwl(0 1 1.95n 1 2.05n -1)

.control
[% if saved %]
save [[ saved | join(" ") ]]
[% endif %]
tran 5p 6n 0 5p

[[ measure.window("0", "6e-9") ]]
[[ measure.crowbar("crowbar", source, sinks, "2.5e-12*2") ]]
print crowbar_pc crowbar_pct
.endc
.end
