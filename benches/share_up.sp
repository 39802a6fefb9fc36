share-up bench: storage charge into out through MN2, with a stand-in switch
* SW is a plain sg13_hv_nmos here, gated to VDDH and bodied on x, which
* drives x harder than the self-biased switch of the unit will. Its gate sees
* up to VDDH against x, which only a stand-in outside the cell may do.
.param vh={vdd} vm={vdd/2} te=0.5n ts=4n t_su=5n
.param s0={0.43*vdd}

* rails
vh vddh 0 {vh}
vm vddm 0 {vm}
vs vss 0 0

* stack held low until SU, KY holds y throughout
vgp gp 0 {vh}
vgn gn 0 pwl(0 {vm} {t_su-1n} {vm} {t_su-1n+te} 0)
vkx gkx 0 {vm}
vky gky 0 {vh}

* storage side
vsw gsw 0 pwl(0 0 {t_su} 0 {t_su+te} {vh} {t_su+ts} {vh} {t_su+ts+te} 0)
xsw x gsw s x sg13_hv_nmos w=30u l=0.6u ng=6
c1 s 0 10p
cp out 0 2.5p
xdut out vddh vddm vss x y gp gn gkx gky powering8m_stack
.ic v(s)={s0}

.control
set num_threads=1
tran 5p 12n

* p-well of MN2 against either diffusion, from SU on
let fwd_out = v(xdut.bw)-v(out)
let fwd_x = v(xdut.bw)-v(x)
meas tran fwd_out_v max fwd_out from=4n to=12n
meas tran fwd_x_v max fwd_x from=4n to=12n
let x_over_out = v(x)-v(out)
meas tran x_over_out_v max x_over_out from=4n to=12n
meas tran v2_v find v(out) at=9.5n
let well_forward_v = (fwd_out_v+fwd_x_v+abs(fwd_out_v-fwd_x_v))/2
print well_forward_v
.endc
.end
