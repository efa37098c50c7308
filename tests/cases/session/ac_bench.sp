ac bench of the divider, with the supply driven
.param rtop=2k
* the same supply with an ac part
Vsupply vdd 0 dc {vdd} ac 1
R1 vdd b {rtop}
R2 b 0 1k
.nodeset v(b)=1
.option reltol=1e-4

.control
ac lin 1 1 1
let gain = mag(v(b))
print gain
.endc
.end
