pull-up pair: MP1 from vddh to y, MP2 from y to out, gates on vddm
* Both gates sit at VDDM from t = 0. The run starts from the operating point
* with y and out held at their .ic levels, because under uic the PSP devices
* ignore .ic on nodes without a capacitor of their own and y starts above VDDH.
.param vm={vdd/2}

* rails and level
vh vddh 0 {vdd}
vm vddm 0 {vm}
vlevel level 0 {level*vdd}

* pair and load
xmp1 y vddm vddh vddh sg13_hv_pmos w={w1} l=0.5u ng={ng1} m=1
xmp2 out vddm y vddh sg13_hv_pmos w={w2} l=0.5u ng={ng2} m=1
cload out 0 {cp}
.ic v(y)={vm} v(out)={start*vdd}
.tran 5p {stop}

.control
run

* fail with a plain message if out never reaches the level
let target = v(level)[0]
if vecmax(v(out)) < target
  echo "error: out stayed below $&target V until the end of the run"
end
meas tran crossing when v(out)=target cross=1
let time_ns = crossing * 1e9
print time_ns
.endc
.end
