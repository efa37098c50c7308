dc bench of the divider
.param rtop=2k

Vsupply vdd 0 {vdd}
R1 vdd b {rtop}
R2 b 0 1k
.nodeset v(b)=1

.control
op
let vb_mv = v(b) * 1e3
print vb_mv
.endc
.end
