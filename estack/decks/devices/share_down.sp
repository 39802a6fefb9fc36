share-down pair: isolated NA from out to m, NB from m to the storage node s
* NA's gate sits at VDDH and NB's at VDDL from t = 0. In the share m is the
* higher diffusion of NB, so NB's n-well is on m. NA's p-well is on VDDM, where
* its driver's midpoint l holds it while NA's gate is at VDDH. The
* run starts from the operating point with out, m and s held at their .ic
* levels, because under uic the PSP devices ignore .ic on nodes without a
* capacitor of their own.
.param vm={vdd/2} vl={1.2*vdd/6.6}

* rails and level
vh vddh 0 {vdd}
vl vddl 0 {vl}
vmid vddm 0 {vm}
vlevel level 0 {level*vdd}

* pair, load and storage
xna out vddh m vddm sg13_hv_nmos w={w2} l=0.6u ng={ng2} m=1
xnb s vddl m m sg13_hv_pmos w={w1} l=0.5u ng={ng1} m=1
cload out 0 {cp}
cstore s 0 {c1}
.ic v(out)={start*vdd} v(m)={vm} v(s)={store*vdd}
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
