rc step: 1 kOhm into 1 pF, one time constant is 1 ns
vin in 0 pulse(0 {vdd} 1n 10p 10p 50n 100n)
r1 in out 1k
c1 out 0 1p

.control
tran 10p 20n
let half = 0.5*v(in)[length(v(in))-1]
meas tran out_end find v(out) at=19n
meas tran delay when v(out)=half rise=1
let delay_ns = (delay-1n)*1e9
print out_end delay_ns
.endc
.end
