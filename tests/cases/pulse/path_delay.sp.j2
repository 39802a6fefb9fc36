path delay stand-in: 1.2 V phase sources, an RC stage and a shifted copy of one phase
[% import "measure.j2" as measure %]
* 1.2 V step with a 1 ps edge into 1 kOhm and 1 pF, tau = 1 ns
va a 0 pwl(0 0 1n 0 1.001n 1.2 8n 1.2)
ra a rc 1k
crc rc 0 1p

* phase over two periods and its shifted copy on a 3.3 V swing
vp p 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0 5n 0 5.1n 1.2 7n 1.2 7.1n 0 8n 0)
vq q 0 pwl(0 0 1.7n 0 1.8n 3.3 3.3n 3.3 3.4n 0 5.7n 0 5.8n 3.3 7.3n 3.3 7.4n 0 8n 0)

* a node that stays low
vflat flat 0 0

.ic v(rc)=0

.control
tran 1p 8n 0 5p
let vl = 1.2
let vm = 3.3

[[ measure.worst_start("ls_delay_ns") ]]
[% for label, source, node, node_level, edge, start, stop in paths %]
[[ measure.path_delay("ls_" ~ label, source, "vl / 2", node, node_level, edge, start, stop) ]]
[[ measure.worst_take("ls_delay_ns", "ls_" ~ label ~ "_ns", label) ]]
[% endfor %]
print ls_delay_ns[% for path in paths %] ls_[[ path[0] ]]_ns[% endfor %]

echo "slowest shifter path at $ls_delay_ns_at"
.endc
.end
