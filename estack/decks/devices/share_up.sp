share-up pair: PA from the storage node s to n, PB from n to out
* PA's gate sits at VDDL and PB's at 0 from t = 0. PA's n-well is on s, the
* higher diffusion in the share, and PB's on VDDM, where its driver's midpoint
* h holds it while PB's gate is low. The run starts from
* the operating point with out, n and s held at their .ic levels, because
* under uic the PSP devices ignore .ic on nodes without a capacitor of their own.
.param vm={vdd/2} vl={1.2*vdd/6.6}

* rails and level
vl vddl 0 {vl}
vmid vddm 0 {vm}
vlevel level 0 {level*vdd}

* pair, load and storage
xpa n vddl s s sg13_hv_pmos w={w1} l=0.5u ng={ng1} m=1
xpb out 0 n vddm sg13_hv_pmos w={w2} l=0.5u ng={ng2} m=1
cload out 0 {cp}
cstore s 0 {c1}
.ic v(out)={start*vdd} v(n)={vm} v(s)={store*vdd}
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
