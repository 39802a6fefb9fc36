# file cut off in the targets table
kit = "ihp-sg13g2"

[load]
cp = "2.5 pF"
rp = "50 Ohm"

[drive]
frequency = "8 MHz"
vddh = "6.6 V"

[footprint]
width = "116 um"
height = "116 um"

[targets]
rise = "10 ns"
