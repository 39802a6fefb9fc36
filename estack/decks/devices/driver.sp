driver devices: sg13_hv_pmos charging and sg13_hv_nmos discharging a capacitor
* Both gates are on at |Vgs| = VDDM from t = 0, and each device moves its
* own capacitor by half of VDDM.
.param vm={vdd/2}

* rail and half level
vm vddm 0 {vm}
vhalf half 0 {vm/2}

* pmos from 0, nmos from VDDM
xp up 0 vddm vddm sg13_hv_pmos w={w} l=0.5u ng={ng} m=1
cup up 0 {c}
xn down vddm 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng} m=1
cdown down 0 {c}
.ic v(up)=0 v(down)={vm}
.tran 1p {stop}

.control
run

* fail with a plain message if either node never reaches half of VDDM
let target = v(half)[0]
if vecmax(v(up)) < target
  echo "error: the pmos node stayed below $&target V until the end of the run"
end
if vecmin(v(down)) > target
  echo "error: the nmos node stayed above $&target V until the end of the run"
end
meas tran up_at when v(up)=target cross=1
meas tran down_at when v(down)=target cross=1
let pmos_ns = up_at * 1e9
let nmos_ns = down_at * 1e9
print pmos_ns nmos_ns
.endc
.end
