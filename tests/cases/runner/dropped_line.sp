resistor without a value
Vsupply vdd 0 {vdd}
R1 vdd b 2k
R2 b

.control
op
print v(b)
.endc

.end
