undefined parameter
Vsupply vdd 0 {vdd}
R1 vdd b {nosuch}
R2 b 0 1k

.control
op
print v(b)
.endc

.end
