# powering8m with a rise target that no sizing meets
kit = "ihp-sg13g2"

[load]
cp = "2.5 pF"

[drive]
frequency = "8 MHz"
vddh = "6.6 V"

[footprint]
width = "116 um"
height = "116 um"

[targets]
rise = "2 ns"
fall = "9 ns"
power_ratio = 0.70
reason = """\
The footprint equals the limits of the powering8m specification. The targets are tighter \
than its limits of 10 ns and 0.85: 9.0 ns at ss, 70 C, 6.27 V with the share and dead \
times scaled as the delay line scales them, and a power ratio of 0.70 at every corner, so \
that the 10 ns rows and the 0.75 stretch row keep their margin after extraction."""
