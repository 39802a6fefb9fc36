delay chain of ten sg13_hv inverters on the 0..VDDM rail, fanout of four
* Every stage drives the next one and three dummy inverters. Stages n2 to n8
* are timed, so that neither the ideal input edge nor the lighter last load
* enters the mean.
.param vm={vdd/2} edge=0.5n

* rail and input
vm vddm 0 {vm}
vs vss 0 0
vin n0 0 pulse(0 {vm} 2n {edge} {edge} 10n 20n)

.subckt inverter a y vddm vss
xp y a vddm vddm sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xn y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* chain
x1 n0 n1 vddm vss inverter
x2 n1 n2 vddm vss inverter
x3 n2 n3 vddm vss inverter
x4 n3 n4 vddm vss inverter
x5 n4 n5 vddm vss inverter
x6 n5 n6 vddm vss inverter
x7 n6 n7 vddm vss inverter
x8 n7 n8 vddm vss inverter
x9 n8 n9 vddm vss inverter
x10 n9 n10 vddm vss inverter

* three dummy loads on every stage, a fourth on the last
xf1a n1 f1a vddm vss inverter
xf1b n1 f1b vddm vss inverter
xf1c n1 f1c vddm vss inverter
xf2a n2 f2a vddm vss inverter
xf2b n2 f2b vddm vss inverter
xf2c n2 f2c vddm vss inverter
xf3a n3 f3a vddm vss inverter
xf3b n3 f3b vddm vss inverter
xf3c n3 f3c vddm vss inverter
xf4a n4 f4a vddm vss inverter
xf4b n4 f4b vddm vss inverter
xf4c n4 f4c vddm vss inverter
xf5a n5 f5a vddm vss inverter
xf5b n5 f5b vddm vss inverter
xf5c n5 f5c vddm vss inverter
xf6a n6 f6a vddm vss inverter
xf6b n6 f6b vddm vss inverter
xf6c n6 f6c vddm vss inverter
xf7a n7 f7a vddm vss inverter
xf7b n7 f7b vddm vss inverter
xf7c n7 f7c vddm vss inverter
xf8a n8 f8a vddm vss inverter
xf8b n8 f8b vddm vss inverter
xf8c n8 f8c vddm vss inverter
xf9a n9 f9a vddm vss inverter
xf9b n9 f9b vddm vss inverter
xf9c n9 f9c vddm vss inverter
xf10a n10 f10a vddm vss inverter
xf10b n10 f10b vddm vss inverter
xf10c n10 f10c vddm vss inverter
xf10d n10 f10d vddm vss inverter

.control
save n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 vddm
tran 2p 24n

* mean stage delay at half of VDDM over six stages, both edges
let half_v = v(vddm)[0] / 2
meas tran up_s trig v(n2) val=half_v rise=1 targ v(n8) val=half_v rise=1
meas tran down_s trig v(n2) val=half_v fall=1 targ v(n8) val=half_v fall=1
let stage_ps = (up_s + down_s) / 12 * 1e12

* one stage's rising and falling output, for the side runs
meas tran rise_stage_s trig v(n4) val=half_v fall=1 targ v(n5) val=half_v rise=1
meas tran fall_stage_s trig v(n4) val=half_v rise=1 targ v(n5) val=half_v fall=1
let rise_stage_ps = rise_stage_s * 1e12
let fall_stage_ps = fall_stage_s * 1e12
let vddm_v = v(vddm)[0]
print stage_ps rise_stage_ps fall_stage_ps vddm_v
.endc
.end
