stack bench: two-high output stack on 2.5 pF at 8 MHz, no share phases
* Gate levels follow the shifters of the unit: MP1 and KY swing VDDM..VDDH,
* MN1 and KX swing 0..VDDM. Every edge takes te, phases are td apart.
.param vh={vdd} vm={vdd/2} per=125n te=0.5n td=1n tkx=2n tky=2n
.param t_pu=2n t_pd={per/2} t_off={t_pu-td-te}

* rails
vh vddh 0 {vh}
vm vddm 0 {vm}
vs vss 0 0

* phase drive: MP1 on during PU, MN1 on during PD
* The run starts in PD with out low and y held, and the second period is
* measured, once nodes without a starting level, such as x, have found their levels.
vgp gp 0 pulse({vh} {vm} {t_pu} {te} {te} {t_pd-t_pu-td-te} {per})
vgn gn 0 pulse({vm} 0 {t_off} {te} {te} {t_pd-t_off-te} {per})

* keepers: KX from once out has passed VDDM until MN1 turns on,
* KY from once out is below VDDM until td before MP1 turns on
vkx gkx 0 pulse({vm} 0 {t_pu+tkx} {te} {te} {t_pd-t_pu-tkx-te} {per})
vky gky 0 pulse({vh} {vm} {t_off} {te} {te} {t_pd+tky-t_off-te} {per})

cp out 0 2.5p
xdut out vddh vddm vss x y gp gn gkx gky powering8m_stack

.control
set num_threads=1
tran 20p 251n

* edges and levels of the second period
let vdd_v = v(vddh)[0]
let v10 = 0.1*vdd_v
let v50 = 0.5*vdd_v
let v90 = 0.9*vdd_v
meas tran rise_s trig v(out) val=v10 rise=1 td=125n targ v(out) val=v90 rise=1 td=125n
meas tran fall_s trig v(out) val=v90 fall=1 td=185n targ v(out) val=v10 fall=1 td=185n
meas tran up_mid_s when v(out)=v50 rise=1 td=125n
meas tran down_mid_s when v(out)=v50 fall=1 td=185n
meas tran out_high_v find v(out) at=185.4n
meas tran out_low_v find v(out) at=250.4n

* worst device voltages
let vds_mp1 = v(vddh)-v(y)
let vds_mp2 = v(y)-v(out)
let vds_mn2 = v(out)-v(x)
meas tran mp1_vds_v max vds_mp1 from=125n
meas tran mp2_vds_v max vds_mp2 from=125n
meas tran mn2_vds_v max vds_mn2 from=125n
meas tran mn1_vds_v max v(x) from=125n

* supply charge per cycle, ngspice counts current out of a source as negative
meas tran qh integ i(vh) from=125.4n to=250.4n
meas tran qm integ i(vm) from=125.4n to=250.4n

let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
let up_delay_ns = (up_mid_s-127n)*1e9
let down_delay_ns = (down_mid_s-187.5n)*1e9
let vddh_charge_pc = -qh*1e12
let vddm_charge_pc = -qm*1e12

* charge returned into VDDM, in percent of Cp * VDDH
let returned = (abs(qm)+qm)/2
let vddm_return_pct = 100*returned/(2.5p*vdd_v)
print rise_ns fall_ns up_delay_ns down_delay_ns vddh_charge_pc vddm_charge_pc vddm_return_pct
.endc
.end
