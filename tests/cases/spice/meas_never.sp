measurement that finds nothing: out never reaches twice the supply
vin in 0 pulse(0 {vdd} 1n 10p 10p 50n 100n)
r1 in out 1k
c1 out 0 1p

.control
tran 10p 20n
let twice = 2*v(in)[length(v(in))-1]
meas tran overshoot when v(out)=twice rise=1
print overshoot
.endc
.end
