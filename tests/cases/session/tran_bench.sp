transient bench of the divider, with a ramp on the supply
.param rtop=2k ramp=1u

Vsupply vdd 0 {vdd} pwl(0 0 {ramp} {vdd})
R1 vdd b {rtop}
R2 b 0 1k
Cload b 0 {1n}
.nodeset v(b)=1

.control
tran 10n 2u
let vb_end_mv = v(b)[length(v(b)) - 1] * 1e3
print vb_end_mv
.endc
.end
