* share-up stand-in, well 0.30 V over x
.subckt powering8m_stack out vddh vddm vss x y mp1_gate mn1_gate kx_gate ky_gate

* diffusions held 0.2 V apart
vx x vss 1
vout out x 0.2

* well offset over x
* The offset is 0.8 V until 3 ns to show that the bench starts its window at 4 ns.
voffset offset vss pwl(0 0.8 3n 0.8 3.5n 0.3)
ebw bw x offset vss 1
.ends
