deck without a control block
vin in 0 1
r1 in 0 1k
.op
.end
