ideal one-capacitor cycle: four switches, ideal VDDH, {{ periods }} periods
* The load C0 shares with the storage capacitor C1 in SD and takes charge back
* in SU. Each switch closes for one quarter period less a dead time at both ends.
.param c0={{ c0 }} c1={{ c1 }} per={{ period }} dead={{ dead }} edge={{ edge }}
.param width={per/4-2*dead-edge}

* rails and load
vh vddh 0 {vdd}
cp out 0 {c0}
cs s 0 {c1}

* phase controls in the order SU, PU, SD, PD
vsu su 0 pulse(0 1 {dead} {edge} {edge} {width} {per})
vpu pu 0 pulse(0 1 {per/4+dead} {edge} {edge} {width} {per})
vsd sd 0 pulse(0 1 {per/2+dead} {edge} {edge} {width} {per})
vpd pd 0 pulse(0 1 {3*per/4+dead} {edge} {edge} {width} {per})

* ideal switches
ssu out s su 0 ideal
spu out vddh pu 0 ideal
ssd out s sd 0 ideal
spd out 0 pd 0 ideal
.model ideal sw vt=0.5 vh=0 ron={{ ron }} roff={{ roff }}

* charge meter: the charge VDDH delivers, in pC, as minus the voltage on 1 pF
* meas integ on i(vh) gave 11 % too little in long runs, so the simulator
* integrates the charge with the same method and steps as the load.
fmeter 0 meter vh 1
cmeter meter 0 1p

.ic v(s)={{ start }} v(out)=0 v(meter)=0

.control
tran {{ step }} {{ stop }} 0 {{ step }} uic

* storage node after SU and after SD in every period
{% for period in marks -%}
meas tran v2_{{ period.number }} find v(s) at={{ period.after_su }}
meas tran v1_{{ period.number }} find v(s) at={{ period.after_sd }}
{% endfor %}
* output and VDDH charge in the last period
meas tran out_su find v(out) at={{ last.after_su }}
meas tran out_high find v(out) at={{ last.after_pu }}
meas tran out_low find v(out) at={{ last.end }}
meas tran meter_start find v(meter) at={{ last.start }}
meas tran meter_end find v(meter) at={{ last.end }}
let vddh_charge = (meter_start-meter_end)*1p
let vddh_energy = vddh_charge*v(vddh)[0]
{% for period in marks -%}
print v2_{{ period.number }} v1_{{ period.number }}
{% endfor -%}
print out_su out_high out_low vddh_charge vddh_energy
.endc
.end
