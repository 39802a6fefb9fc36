unknown model: a transistor that names a model no file defines
vin in 0 1
r1 in out 1k
q1 out in 0 nosuchmodel

.control
op
print v(out)
.endc
.end
