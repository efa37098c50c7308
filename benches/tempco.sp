tempco bench: bandgap reference voltage from -40 C to 125 C, box method
* The sweep runs outward from 27 C in two halves, so that neither half starts from a cold
* point in the zero-current state.

Vsupply vdd 0 {vdd}
Xdut vdd 0 vref bandgap
* With no segment of R5 the block ties e2 to gnd and has no node e2. This resistor of the bench
* then holds a node of that name at 0 V, so that the nodesets and the VCE of T2 read alike with
* and without R5; with R5 it draws under 0.1 pA from e2.
Re2 xdut.e2 0 1e12

.param node_vref=1.03 node_n=0.96 node_a=0.57 node_b=0.57 node_c1=0.515 node_e2=0 node_out=2.0
+ node_z={vdd-0.7} node_s2={vdd} node_p=0 node_q={vdd}
.nodeset v(vref)={node_vref} v(xdut.n)={node_n} v(xdut.a)={node_a} v(xdut.b)={node_b} v(xdut.c1)={node_c1}
+ v(xdut.e2)={node_e2} v(xdut.out)={node_out} v(xdut.z)={node_z}
+ v(xdut.s2)={node_s2} v(xdut.p)={node_p} v(xdut.q)={node_q}
* The load nodes of M6 and M7 keep plain numbers and are not carried: the plain-mirror
* load has no such nodes, and ngspice ignores a plain nodeset on a missing node but stops
* with '.nodeset syntax error' on a parameter one. w sits at the output: with 1.9 V there,
* the loop bench found no operating point at tt with three units of Cc and reltol = 1e-4
.nodeset v(xdut.x)=1.1 v(xdut.y)=1.1 v(xdut.w)=2.0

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
