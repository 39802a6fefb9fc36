capacitances of sg13_hv_nmos, sg13_hv_pmos and the isolated NMOS per bias
* PSP's operating-point cgg and cdd leave out the overlap charge, so every
* node is ramped by a few millivolts and its capacitance is read from the
* current it draws, against the current just before the ramp.
.param vm={vdd/2} step=10m

* reference ramp for the slope
vref ramp 0 pwl(0 0 1n 0 2n {step})

* rail
vm vddm 0 {vm}

* sg13_hv_nmos, gate on, gate off, drain off
vngon ngon 0 pwl(0 {vm} 1n {vm} 2n {vm+step})
xngon 0 ngon 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng} m=1
vngoff ngoff 0 pwl(0 0 1n 0 2n {step})
xngoff vddm ngoff 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng} m=1
vndoff ndoff 0 pwl(0 {vm} 1n {vm} 2n {vm+step})
xndoff ndoff 0 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng} m=1

* sg13_hv_pmos with source and bulk on vddm
vpgon pgon 0 pwl(0 0 1n 0 2n {step})
xpgon vddm pgon vddm vddm sg13_hv_pmos w={w} l=0.5u ng={ng} m=1
vpgoff pgoff 0 pwl(0 {vm} 1n {vm} 2n {vm+step})
xpgoff 0 pgoff vddm vddm sg13_hv_pmos w={w} l=0.5u ng={ng} m=1
vpdoff pdoff 0 pwl(0 0 1n 0 2n {step})
xpdoff pdoff vddm vddm vddm sg13_hv_pmos w={w} l=0.5u ng={ng} m=1

* isolated NMOS, p-well on its source
vwell well 0 0
vigon igon 0 pwl(0 {vm} 1n {vm} 2n {vm+step})
xigon well igon well well sg13_hv_nmos w={w} l=0.6u ng={ng} m=1
vigoff igoff 0 pwl(0 0 1n 0 2n {step})
xigoff vddm igoff well well sg13_hv_nmos w={w} l=0.6u ng={ng} m=1
vidoff idoff 0 pwl(0 {vm} 1n {vm} 2n {vm+step})
xidoff idoff 0 well well sg13_hv_nmos w={w} l=0.6u ng={ng} m=1

.control
tran 1p 2n

* slope of the ramps in V/s
meas tran ramp_start find v(ramp) at=1.2n
meas tran ramp_end find v(ramp) at=1.8n
let slope = (ramp_end - ramp_start) / 0.6n

* capacitances in fF from the change of each source's current
foreach node ngon ngoff ndoff pgon pgoff pdoff igon igoff idoff
  meas tran before_$node find i(v$node) at=0.9n
  meas tran during_$node find i(v$node) at=1.8n
  let c_$node = (before_$node - during_$node) / slope * 1e15
end
print c_ngon c_ngoff c_ndoff c_pgon c_pgoff c_pdoff c_igon c_igoff c_idoff
.endc
.end
