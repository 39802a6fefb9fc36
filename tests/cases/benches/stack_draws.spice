* stack stand-in drawing charge from vddm
.subckt powering8m_stack out vddh vddm vss x y mp1_gate mn1_gate kx_gate ky_gate

* pull-up and pull-down
sup vddh up vddh mp1_gate gate
rup up out 400
sdown down vss mn1_gate vss gate
rdown out down 200

* inner nodes at fixed fractions of the swing
ey y vddh out vddh 0.4
ex x vss out vss 0.3

* 20 uA out of vddm while kx_gate is low
* The source is steered into vss between pulses, because an open switch
* would leave it with no path.
iret steer vss dc 20u
sret steer vddm vddm kx_gate gate
spark steer vss kx_gate vddm park

.model gate sw vt=1 vh=0 ron=1m roff=1e12
.model park sw vt=-1 vh=0 ron=1m roff=1e12
.ends
