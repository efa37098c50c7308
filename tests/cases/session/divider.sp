divider whose upper resistor is a parameter, beside a parameter that reaches no device
.param rtop=2k unused=1
Vsupply vdd 0 {vdd}
R1 vdd b {rtop}
R2 b 0 1k
Clong b 0 1n
.end
