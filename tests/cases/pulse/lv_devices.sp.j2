sg13_lv device voltage stand-in: PWL levels near the 1.65 V rating on the pins of stand-in devices
[% import "measure.j2" as measure %]
* levels with corners 1 ns apart
vz z 0 0
vgu gu 0 pwl(0 0 1n 0 2n 1.64 3n 0 6n 0)
vgo go 0 pwl(0 0 2n 0 3n 1.66 4n 0 6n 0)
vda da 0 0.8
vdb db 0 0.4
vgl gl 0 1.2
vdp dp 0 pwl(0 1.2 3n 1.2 4n 0 5n 1.2 6n 1.2)
vbn bn 0 pwl(0 0 4n 0 5n -0.46 6n 0)

.control
tran 10p 6n

[[ measure.device_voltages("lv_", devices) ]]
print lv_vgs_max_v lv_vds_max_v lv_vgb_max_v

echo "worst sg13_lv gate voltage at $lv_vgs_max_v_at"
echo "worst sg13_lv drain voltage at $lv_vds_max_v_at"
echo "worst sg13_lv bulk voltage at $lv_vgb_max_v_at"
.endc
.end
