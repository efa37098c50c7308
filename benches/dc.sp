dc bench: bandgap operating point, supply current, largest VCE and core current
* The core current is read as the current of one segment of Rx across its share of the
* voltage of Rx, so it follows the resistor corner and temperature. The segment is that of
* sizes/bandgap.toml.
.param rx_segments = 2
.param rx_length = 28.58u
.param rx_width = 1u

Vsupply vdd 0 {vdd}
Xdut vdd 0 vref bandgap
* With no segment of R5 the block ties e2 to gnd and has no node e2. This resistor of the bench
* then holds a node of that name at 0 V, so that the nodesets and the VCE of T2 read alike with
* and without R5; with R5 it draws under 0.1 pA from e2.
Re2 xdut.e2 0 1e12

Esense sense 0 vref xdut.n {1 / rx_segments}
Vsense sense sense_r 0
XRsense sense_r 0 0 rppd w={rx_width} l={rx_length}

* Every core, amplifier and start-up node, since a nodeset on vref alone can leave the
* operating point in the zero-current state. c1 sits a dVBE below a and e2 at 0 V, which gives
* T2 the VBE of its running state whatever the split of R2 and R5. Without R5, c1 at 0.54 V put
* T2 25 mV above it, and 26 of the 240 samples of the sign-off landed in the zero-current state.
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

* Dynamic gmin stepping lost sample 494 of seed 25122026 at ff_hot_high at the limits of the
* configuration when the bench took its first operating point at 27 C. The start at 0 C below
* needs no stepping, but ngspice takes a point of the sweep that fails again as a whole operating
* point, whose first try fails at 20 C and above. For that stepping, itl2 = 20 takes a step as
* slow after 15 iterations rather than 37 and shortens the next one, and it finds that sample.
.option itl2=20

.control
set numdgt=10

* The operating point is found first at 0 C, from the nodesets of 27 C, and carried to the
* corner's temperature by a sweep, whose last point is the figure. At 20 C and above the first
* Newton try of every operating point fails on the one-emitter dummies of the core (npn13G2
* with Nx = 1 and every terminal on gnd): VBIC starts each junction at its critical voltage,
* and from there the iterates of the unit's intrinsic collector never settle, so ngspice falls
* back on dynamic gmin stepping, which took 2.7 s to 6 s of a sample on one core. At 0 C the
* try converges. A start at -40 C put some mismatch samples in a second state near 0.5 V with
* almost no core current, and one at ff, 125 C and 3.3 V failed to converge from the nodesets
* in a deck that held the elements of the other benches too. Each point of the sweep evaluates
* the kit's temperature-dependent model expressions of every instance again, about 0.3 s, so
* it takes steps of up to 62.5 C. Below 0 C the steps are of 20 C: one step to -40 C left five
* of 40 samples at ss_cold_low 2 uV to 6 uV from the Vref of a tighter reltol, and two 0.021 uV.
let corner = $temp
let start = 0
let span = 62.5
if corner < start
  let span = 20
end
let steps = ceil(abs(corner - start) / span)
if steps < 1
  let start = corner - 0.1
  let steps = 1
end
let step = (corner - start) / steps
dc temp $&start $&corner $&step

* A sweep that stops short of the corner by rounding gives no figures
let points = length(v(vref))
if points eq steps + 1
  let last = points - 1
  let vref_mv = v(vref)[last] * 1e3
  let iq_ua = -i(vsupply)[last] * 1e6
  let core_ua = i(vsense)[last] * 1e6

  * VCE of T1, T2, T3 and T4
  compose vce values v(xdut.c1)[last] v(xdut.b)[last]-v(xdut.e2)[last] v(xdut.y)[last] v(xdut.x)[last]
  let vce_max_v = vecmax(vce)
  print vref_mv iq_ua vce_max_v core_ua
else
  echo "dc bench: the temperature sweep stopped short of the corner, so it gives no figures"
end
.endc
.end
