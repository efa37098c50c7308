transient far longer than the time-out
Vsupply vdd 0 sin(0 {vdd} 1meg)
R1 vdd b 1k
C1 b 0 1p

.control
tran 1p 10m
print v(b)[0]
.endc

.end
