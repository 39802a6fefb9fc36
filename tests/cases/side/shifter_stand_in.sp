* stand-in shifter cells for the shifter study's tests
* out is switched between vss and VDDM through 1 kOhm by in, so the study's delay is
* ln 2 * 1 kOhm * (load + the off NMOS's drain), and VDDM gives the load's charge once
* a period. The NMOS only gives the device figures a device to read.

.model stand_in_switch sw vt=0.6 vh=0 ron=1k roff=1e12
.model stand_in_release sw vt=-0.6 vh=0 ron=1k roff=1e12
.subckt stand_in_low in out vddm vddl vss
sup vddm out in vss stand_in_switch on
sdown out vss vss in stand_in_release off
xoff out vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
.ends

* an inner net, read by name only
.subckt stand_in_inner in out vddm vddl vss
xmid mid in vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
.ends

.subckt stand_in_empty in out vddm vddl vss
rout out vss 1k
.ends

* the same switch with two hv devices and one lv device, in both orders
.subckt stand_in_order_a in out vddm vddl vss
sup vddm out in vss stand_in_switch on
sdown out vss vss in stand_in_release off
xrail vddl vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
xout out vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
xthin vddl vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt stand_in_order_b in out vddm vddl vss
sup vddm out in vss stand_in_switch on
sdown out vss vss in stand_in_release off
xthin vddl vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xout out vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
xrail vddl vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
.ends
