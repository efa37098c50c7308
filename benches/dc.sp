dc bench: bandgap operating point, supply current, largest VCE and core current
* The core current is read as the current of one segment of Rx across its share of the
* voltage of Rx, so it follows the resistor corner and temperature. The segment is that of
* sizes/bandgap.toml.
.param rx_segments = 2
.param rx_length = 28.58u
.param rx_width = 1u

Vsupply vdd 0 {vdd}
Xdut vdd 0 vref bandgap

Esense sense 0 vref xdut.n {1 / rx_segments}
Vsense sense sense_r 0
XRsense sense_r 0 0 rppd w={rx_width} l={rx_length}

* Every core, amplifier and start-up node, since a nodeset on vref alone can leave the
* operating point in the zero-current state
.param node_vref=1.03 node_n=0.96 node_a=0.57 node_b=0.57 node_c1=0.54 node_e2=0.03 node_out=2.0
+ node_z={vdd-0.7} node_s2={vdd} node_p=0 node_q={vdd}
.nodeset v(vref)={node_vref} v(xdut.n)={node_n} v(xdut.a)={node_a} v(xdut.b)={node_b} v(xdut.c1)={node_c1}
+ v(xdut.e2)={node_e2} v(xdut.out)={node_out} v(xdut.z)={node_z}
+ v(xdut.s2)={node_s2} v(xdut.p)={node_p} v(xdut.q)={node_q}
* The load nodes of M6 and M7 keep plain numbers and are not carried: the plain-mirror
* load has no such nodes, and ngspice ignores a plain nodeset on a missing node but stops
* with '.nodeset syntax error' on a parameter one. w sits at the output: with 1.9 V there,
* the loop bench found no operating point at tt with three units of Cc and reltol = 1e-4
.nodeset v(xdut.x)=1.1 v(xdut.y)=1.1 v(xdut.w)=2.0

* Dynamic gmin stepping lost sample 494 of seed 25122026 at ff_hot_high at the limits of the
* configuration. With itl2 = 20 it takes a step as slow after 15 iterations rather than 37 and
* shortens the next one, and it finds that sample.
.option itl2=20

.control
set numdgt=10

* The nodesets hold at 27 C. At -40 C some mismatch samples found a second state near 0.5 V
* with almost no core current, so the operating point is carried from 27 C to the corner's
* temperature by a sweep, whose last point is the figure. No operating point is taken at the
* corner's temperature itself: one at ff, 125 C and 3.3 V failed to converge from the nodesets
* in a deck that held the elements of the other benches too.
let corner = $temp
let start = 27
let step = (corner - 27) / 8
if abs(step) < 0.01
  let start = corner - 0.1
  let step = 0.1
end
dc temp $&start $&corner $&step
let last = length(v(vref)) - 1
let vref_mv = v(vref)[last] * 1e3
let iq_ua = -i(vsupply)[last] * 1e6
let core_ua = i(vsense)[last] * 1e6

* VCE of T1, T2, T3 and T4
compose vce values v(xdut.c1)[last] v(xdut.b)[last]-v(xdut.e2)[last] v(xdut.y)[last] v(xdut.x)[last]
let vce_max_v = vecmax(vce)
print vref_mv iq_ua vce_max_v core_ua
.endc
.end
