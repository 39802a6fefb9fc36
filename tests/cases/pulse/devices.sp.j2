device voltage stand-in: PWL levels on the pins of stand-in devices
[% import "measure.j2" as measure %]
* levels with corners 1 ns apart
vz z 0 0
vgh gh 0 pwl(0 0 1n 0 2n -4.5 3n 0 6n 0)
vdh dh 0 pwl(0 0 3n 0 4n 6 5n 0 6n 0)
vbh bh 0 pwl(0 0 4n 0 5n 2 6n 2)
vgl gl 0 pwl(0 1 1n 1 2n 3.3 3n 1 6n 1)
vdl dl 0 1
vgk gk 0 2
vbk bk 0 pwl(0 0 2n 0 3n -5 4n 0 6n 0)

.control
tran 10p 6n

[[ measure.device_voltages(prefix, devices) ]]
print [[ prefix ]]vgs_max_v [[ prefix ]]vds_max_v [[ prefix ]]vgb_max_v

echo "worst gate voltage at $[[ prefix ]]vgs_max_v_at"
echo "worst drain voltage at $[[ prefix ]]vds_max_v_at"
echo "worst bulk voltage at $[[ prefix ]]vgb_max_v_at"
.endc
.end
