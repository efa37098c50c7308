tempco bench: bandgap reference voltage from -40 C to 125 C, box method
* The sweep runs outward from 27 C in two halves, so that neither half starts from a cold
* point in the zero-current state.

Vsupply vdd 0 {vdd}
Xdut vdd 0 vref bandgap

.nodeset v(vref)=1.03 v(xdut.n)=0.96 v(xdut.a)=0.57 v(xdut.b)=0.57 v(xdut.c1)=0.54 v(xdut.e2)=0.03
+ v(xdut.out)=2.0 v(xdut.x)=1.1 v(xdut.y)=1.1 v(xdut.z)={vdd-0.7} v(xdut.w)=1.9
+ v(xdut.s2)={vdd} v(xdut.p)=0 v(xdut.q)={vdd}

.control
set numdgt=10
dc temp 27 125 7
print v(vref)
let hot_max = vecmax(v(vref))
let hot_min = vecmin(v(vref))
let v27 = v(vref)[0]
dc temp 27 -40 -6.7
print v(vref)
let cold_max = vecmax(v(vref))
let cold_min = vecmin(v(vref))

* box method over both halves, about Vref at 27 C (the halves are the plots dc1 and dc2)
let hot_max = dc1.hot_max
let hot_min = dc1.hot_min
let v27 = dc1.v27
let vmax = (hot_max + cold_max + abs(hot_max - cold_max)) / 2
let vmin = (hot_min + cold_min - abs(hot_min - cold_min)) / 2
let tc_ppm = (vmax - vmin) / (v27 * 165) * 1e6
let vref_mv = v27 * 1e3
print tc_ppm vref_mv
.endc
.end
