# footprint table left out
kit = "ihp-sg13g2"

[load]
cp = "2.5 pF"
rp = "50 Ohm"

[drive]
frequency = "8 MHz"
vddh = "6.6 V"

[targets]
rise = "10 ns"
fall = "10 ns"
power_ratio = 0.85
reason = "Test case with the powering8m values and a 50 Ohm series resistance."
