[# ngspice control lines of the pulse bench measurements, shared with the stand-in decks #]
[# Report an empty window as an error line, because it would otherwise integrate to a clean zero. #]
[% macro window(start, stop) %]
let win = (time ge [[ start ]]) * (time le [[ stop ]])
if mean(win) * length(win) < 2
  echo "Error: the window from [[ start ]] s to [[ stop ]] s holds fewer than two time points"
end
[% endmacro %]

[# Check the length of every current, because ngspice gives the last value of an unsaved device
   quantity without a word. #]
[% macro saved(vector, what) %]
if length([[ vector ]]) < length(time)
  echo "Error: [[ what ]] was not saved over the run"
end
[% endmacro %]

[% macro rail(name, current, volts) %]
let [[ name ]]_i = -([[ current ]])
let [[ name ]]_q = integ([[ name ]]_i * win)
let [[ name ]]_qd = integ(([[ name ]]_i + abs([[ name ]]_i)) / 2 * win)
let [[ name ]]_net_pc = [[ name ]]_q[length([[ name ]]_q) - 1] * 1e12
let [[ name ]]_drawn_pc = [[ name ]]_qd[length([[ name ]]_qd) - 1] * 1e12
let [[ name ]]_return_pc = (abs([[ name ]]_net_pc) - [[ name ]]_net_pc) / 2
let [[ name ]]_uj = ([[ name ]]_net_pc + abs([[ name ]]_net_pc)) / 2 * 1e-12 * ([[ volts ]]) * 1e6
[% endmacro %]

[% macro power(name, rails, period) %]
let [[ name ]]_uw = ([% for rail in rails %][[ rail ]]_uj[% if not loop.last %] + [% endif %][% endfor %]) / [[ period ]]
[% endmacro %]

[% macro crowbar(name, source, sinks, full) %]
let [[ name ]]_from = abs([[ source ]])
[[ saved(name ~ "_from", source) -]]
let [[ name ]]_to = 0 * time
[% for current, high, low in sinks %]
let [[ name ]]_sink = abs([[ current ]])
[[ saved(name ~ "_sink", current) -]]
let [[ name ]]_to = [[ name ]]_to + [[ name ]]_sink * (v([[ high ]]) gt v([[ low ]]))
[% endfor %]
let [[ name ]]_both = ([[ name ]]_from + [[ name ]]_to - abs([[ name ]]_from - [[ name ]]_to)) / 2
let [[ name ]]_qc = integ([[ name ]]_both * win)
let [[ name ]]_pc = [[ name ]]_qc[length([[ name ]]_qc) - 1] * 1e12
let [[ name ]]_pct = 100 * [[ name ]]_pc * 1e-12 / ([[ full ]])
[% endmacro %]

[% macro worst_start(name) %]
let [[ name ]] = -1
set [[ name ]]_at = none
[% endmacro %]

[% macro worst_take(name, value, label) %]
if [[ value ]] > [[ name ]]
  let [[ name ]] = [[ value ]]
  set [[ name ]]_at = [[ label ]]
end
[% endmacro %]

[% macro device_voltages(prefix, devices) %]
[[ worst_start(prefix ~ "vgs_max_v") ]]
[[ worst_start(prefix ~ "vds_max_v") ]]
[[ worst_start(prefix ~ "vgb_max_v") ]]
[% for device in devices %]
[% set d = device.nets.d %][% set g = device.nets.g %][% set s = device.nets.s %][% set b = device.nets.b %]
let dev_gs = vecmax(abs(v([[ g ]]) - v([[ s ]])))
let dev_gd = vecmax(abs(v([[ g ]]) - v([[ d ]])))
let dev_gate = (dev_gs + dev_gd + abs(dev_gs - dev_gd)) / 2
let dev_ds = vecmax(abs(v([[ d ]]) - v([[ s ]])))
let dev_gb = vecmax(abs(v([[ g ]]) - v([[ b ]])))
[[ worst_take(prefix ~ "vgs_max_v", "dev_gate", device.path) ]]
[[ worst_take(prefix ~ "vds_max_v", "dev_ds", device.path) ]]
[[ worst_take(prefix ~ "vgb_max_v", "dev_gb", device.path) ]]
[% endfor %]
[% endmacro %]

[% macro body_forward(name, device) %]
[% set sense = 1 if device.model == "sg13_hv_nmos" else -1 %]
let body_d = vecmax([[ sense ]] * (v([[ device.nets.b ]]) - v([[ device.nets.d ]])))
let body_s = vecmax([[ sense ]] * (v([[ device.nets.b ]]) - v([[ device.nets.s ]])))
let [[ name ]] = (body_d + body_s + abs(body_d - body_s)) / 2
[% endmacro %]

[# Start each figure from its first device and the worst from its first well, because a start at
   -1 V hides a reverse bias of more than 1 V. #]
[% macro well_bias(prefix, wells, figure) %]
[[ worst_start(prefix ~ "well_forward_v") ]]
[% for body, devices in wells.items() %]
[% for device in devices %]
[% if loop.first %]
[[ body_forward(figure(body), device) -]]
[% else %]
[[ body_forward("well_fwd", device) -]]
let [[ figure(body) ]] = ([[ figure(body) ]] + well_fwd + abs([[ figure(body) ]] - well_fwd)) / 2
[% endif %]
[% endfor %]
[% if loop.first %]
let [[ prefix ]]well_forward_v = [[ figure(body) ]]
set [[ prefix ]]well_forward_v_at = [[ body ]]
[% else %]
[[ worst_take(prefix ~ "well_forward_v", figure(body), body) ]]
[% endif %]
[% endfor %]
[% endmacro %]

[% macro settle(name, node, first, second, c1, delivered_pc) %]
meas tran [[ name ]]_first_v find v([[ node ]]) at=[[ first ]]
meas tran [[ name ]]_second_v find v([[ node ]]) at=[[ second ]]
let [[ name ]]_pct = 100 * ([[ c1 ]]) * abs([[ name ]]_second_v - [[ name ]]_first_v) / (([[ delivered_pc ]]) * 1e-12)
[% endmacro %]

[# Read dl back from a source of its own, because signoff sets it with a .param line after the
   deck and the phase sources are checked only over the given range. Allow 1e-9 at either end,
   because the node reads dl one rounding step off. #]
[% macro delay_line_source(node) %]
vdl [[ node ]] 0 {dl}
[% endmacro %]

[% macro delay_line_check(node, low, high) %]
let dl_v = v([[ node ]])[0]
if dl_v < [[ low ]] - 1e-9 | dl_v > [[ high ]] + 1e-9
  echo "Error: dl = $&dl_v is outside [[ low ]] to [[ high ]], the range the phase sources are checked for"
end
[% endmacro %]

[# Take a node at the first crossing of a source in a window. Start the instant at -1 and report
   a missing crossing as an error line, because a failed meas leaves its name at an older value. #]
[% macro at_crossing(name, node, source, level, edge, start, stop) %]
let [[ name ]]_level = [[ level ]]
let [[ name ]]_at_s = -1
meas tran [[ name ]]_at_s when v([[ source ]])=[[ name ]]_level [[ edge ]]=1 from=[[ start ]] to=[[ stop ]]
if [[ name ]]_at_s < 0
  echo "Error: [[ source ]] does not [[ edge ]] through $&[[ name ]]_level V from [[ start ]] s to [[ stop ]] s, so [[ name ]] has no instant"
else
  meas tran [[ name ]] find v([[ node ]]) at=[[ name ]]_at_s
end
[% endmacro %]

[# Delay of one path from its source's crossing of source_level to the next crossing of node_level by
   node, both on the given edge, with the source's crossing taken from start to stop. A crossing
   that is missing leaves the delay at -1 and is reported as an error line. #]
[% macro path_delay(name, source, source_level, node, node_level, edge, start, stop) %]
let [[ name ]]_from_level = [[ source_level ]]
let [[ name ]]_to_level = [[ node_level ]]
let [[ name ]]_t0 = -1
let [[ name ]]_t1 = -1
let [[ name ]]_ns = -1
meas tran [[ name ]]_t0 when v([[ source ]])=[[ name ]]_from_level [[ edge ]]=1 from=[[ start ]] to=[[ stop ]]
if [[ name ]]_t0 < 0
  echo "Error: [[ source ]] does not [[ edge ]] through $&[[ name ]]_from_level V from [[ start ]] s to [[ stop ]] s, so [[ name ]] has no start"
else
  meas tran [[ name ]]_t1 when v([[ node ]])=[[ name ]]_to_level [[ edge ]]=1 from=$&[[ name ]]_t0
  if [[ name ]]_t1 < 0
    echo "Error: [[ node ]] does not [[ edge ]] through $&[[ name ]]_to_level V after [[ source ]] does, so [[ name ]] has no end"
  else
    let [[ name ]]_ns = ([[ name ]]_t1 - [[ name ]]_t0) * 1e9
  end
end
[% endmacro %]
