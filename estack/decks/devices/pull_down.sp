pull-down pair: MN1 from vss to x, isolated MN2 from x to out, gates on vddm
* Both gates sit at VDDM from t = 0. MN2's p-well is on x. The run starts
* from the operating point with x and out held at their .ic levels, because
* under uic the PSP devices ignore .ic on nodes without a capacitor of their own.
.param vm={vdd/2}

* rails and level
vh vddh 0 {vdd}
vm vddm 0 {vm}
vlevel level 0 {level*vdd}

* pair and load
xmn1 x vddm 0 0 sg13_hv_nmos w={w1} l=0.6u ng={ng1} m=1
xmn2 out vddm x x sg13_hv_nmos w={w2} l=0.6u ng={ng2} m=1
cload out 0 {cp}
.ic v(x)={vm} v(out)={start*vdd}
.tran 5p {stop}

.control
run

* fail with a plain message if out never reaches the level
let target = v(level)[0]
if vecmin(v(out)) > target
  echo "error: out stayed above $&target V until the end of the run"
end
meas tran crossing when v(out)=target cross=1
let time_ns = crossing * 1e9
print time_ns
.endc
.end
