* level-shifter candidates from 0..VDDL logic
* Every cell takes in on 0..VDDL and its output follows in. The low cells drive
* 0..VDDM, the high cells VDDM..VDDH. Widths and lengths in um.

* cross-coupled latch on 0..VDDM, output inverter on qb
.subckt shift_low_latch in out vddm vddl vss
xip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnt qb in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xnf q inb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xpt qb q vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xpf q qb vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xop out qb vddm vddm sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xon out qb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* the same latch, with a second stage that takes only the fast edges: o falls with in
* and rises with the falling q
.subckt shift_low_split in out vddm vddl vss
xip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnt qb in vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
xnf q inb vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
xpt qb q vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xpf q qb vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xsp o q vddm vddm sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xsn o in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xop out o vddm vddm sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xon out o vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* the split cell behind two slow sg13_lv inverters, so that the latch sees soft input edges
.subckt shift_low_soft in out vddm vddl vss
xip ib in vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xin ib in vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xjp ibb ib vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xjn ibb ib vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xnt qb ibb vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
xnf q ib vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
xpt qb q vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xpf q qb vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xsp o q vddm vddm sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xsn o ibb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xop out o vddm vddm sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xon out o vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* the split cell with each latch NMOS held on until the other side has fallen: its gate
* rises with its input and falls two slow sg13_lv inverters later
.subckt shift_low_hold in out vddm vddl vss
xip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xd1p d1 in vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xd1n d1 in vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xd2p ind d1 vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xd2n ind d1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xd3p inbd ind vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xd3n inbd ind vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* gt, in or its delayed copy
xt1 t1 in tm vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xt2 tm ind vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xt3 t1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xt4 t1 ind vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xt5 gt t1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xt6 gt t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* gf, inb or its delayed copy
xf1 f1 inb fm vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xf2 fm inbd vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xf3 f1 inb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf4 f1 inbd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf5 gf f1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf6 gf f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xnt qb gt vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
xnf q gf vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
xpt qb q vddm vddm sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xpf q qb vddm vddm sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xsp o q vddm vddm sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xsn o in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xop out o vddm vddm sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xon out o vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* low latch, then cascoded pull-downs into a latch on VDDM..VDDH
* The pull-downs end on a diode-connected NMOS, which keeps the cascode PMOS's drain
* a diode's drop above vss.
.subckt shift_high_cascode in out vddh vddm vddl vss
xip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnt qb in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xnf q inb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xpt qb q vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xpf q qb vddm vddm sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xat a qb vddm vddm sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
xan a qb vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
xbt ab q vddm vddm sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
xbn ab q vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
xdn dn dn vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xsf ff a dn vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xst ft ab dn vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xcnf mf vddm ff ff sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xcpf mf vddm hb hb sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xcnt mt vddm ft ft sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xcpt mt vddm h h sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xhpt h hb vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xhnt h hb vddm vddm sg13_hv_nmos w=0.3u l=2u ng=1 m=1
xhpf hb h vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xhnf hb h vddm vddm sg13_hv_nmos w=0.3u l=2u ng=1 m=1
xop out hb vddh vddh sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xon out hb vddm vddm sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* low latch, then MIM kicks from q and qb into a latch on VDDM..VDDH
.subckt shift_high_kick in out vddh vddm vddl vss
xip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnt qb in vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1
xnf q inb vss vss sg13_hv_nmos w=3u l=0.6u ng=1 m=1
xpt qb q vddm vddm sg13_hv_pmos w=0.5u l=1u ng=1 m=1
xpf q qb vddm vddm sg13_hv_pmos w=0.5u l=1u ng=1 m=1
xct h q cap_cmim w=2.6e-6 l=2.6e-6 m=1
xcf hb qb cap_cmim w=2.6e-6 l=2.6e-6 m=1
xhpt h hb vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xhnt h hb vddm vddm sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xhpf hb h vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xhnf hb h vddm vddm sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xop out hb vddh vddh sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xon out hb vddm vddm sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
