[device.MN1]
model = "sg13_hv_pmos"
w = 24.0
l = 0.5
ng = 4
pins = { d = "x", g = "mn1_gate", s = "vss", b = "vss" }
