well bias stand-in: PWL levels on the bodies and diffusions of stand-in devices
[% import "measure.j2" as measure %]
* levels with corners 1 ns apart
vg g 0 0
vpw pw 0 pwl(0 0 1n 0 2n 0.3 3n 0 6n 0)
vnd nd 0 pwl(0 1 2n 1 3n 0.5 4n -0.2 5n 1 6n 1)
vns ns 0 0.5
vnt nt 0 pwl(0 1 1n 1 2n 0 3n 1 6n 1)
vnw nw 0 3
vpd pd 0 pwl(0 2.5 1n 3.5 2n 2.5 3n 1 6n 1)
vps ps 0 3
vrw rw 0 0
vra ra 0 2
vrb rb 0 1.5

.control
tran 10p 6n

[[ measure.well_bias(prefix, wells, figure) ]]
print [[ prefix ]]well_forward_v [% for body in wells %][[ figure(body) ]] [% endfor %]

echo "worst forward-biased well at $[[ prefix ]]well_forward_v_at"
.endc
.end
