* stack stand-in with its gates unconnected
.subckt powering8m_stack out vddh vddm vss x y mp1_gate mn1_gate kx_gate ky_gate
rout out vss 1k
ry y vddm 1k
rx x vss 1k
.ends
