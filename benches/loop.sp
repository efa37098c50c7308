loop bench: loop gain at the gate of M1 by Tian's method, with cload on vref
* `lenta-sizer loop` runs this deck on a copy of the netlist in which only M1's gate terminal
* has moved to net g1, and puts the models, that copy and cload in front of it.

Vsupply vdd 0 {vdd}
Xdut vdd 0 vref bandgap
* With no segment of R5 the block ties e2 to gnd and has no node e2. This resistor of the bench
* then holds a node of that name at 0 V, so that the nodesets and the VCE of T2 read alike with
* and without R5; with R5 it draws under 0.1 pA from e2.
Re2 xdut.e2 0 1e12
Cload vref 0 {cload}

* Tian's probe, a voltage in series from the amplifier output to M1's gate and a current into the gate
Vprobe xdut.g1 xdut.out dc 0 ac 0
Iprobe 0 xdut.g1 dc 0 ac 0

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

* The operating point is found first at 0 C, from the nodesets of 27 C, and carried to the
* corner's temperature by a sweep of at most 62.5 C a step (20 C below 0 C), for the reasons that
* the dc bench gives. The last point becomes the nodesets of the analyses below, and a sweep that
* stops short of the corner by rounding gives no figures.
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
set sweep_plot = $curplot
let points = length(v(vref))
let last = points - 1
let swept = points eq steps + 1
let held = v(vref)[last]
alterparam node_vref = $&held
foreach node n a b c1 e2 out z s2 p q
  let held = v(xdut.$node)[last]
  alterparam node_$node = $&held
end
reset

* voltage injection, then current injection. Each ac analysis keeps its operating point in a plot
* of its own (op1 and op2), so that no other operating point is taken for them. At 20 C and above
* each one starts with dynamic gmin stepping, as the dc bench says.
option keepopinfo
alter vprobe acmag=1
ac dec 20 1 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1e9
let swept = {$sweep_plot}.swept
let vref_mv = op1.v(vref) * 1e3
let vref_2_mv = op2.v(vref) * 1e3
print vref_mv vref_2_mv

* Both injections must see one state: their operating points within 1 mV of each other
let same = abs(vref_mv - vref_2_mv) lt 1
if swept * same
  * The voltage ratio Tv and the current ratio Ti across the probe give the loop gain of the
  * negative loop, T = (Tv Ti - 1) / (Tv + Ti + 2), which counts the loading on both sides.
  let tv = -ac1.v(xdut.out) / ac1.v(xdut.g1)
  let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi

  * crossings of 0 dB, of which only one is read
  let above = loop_db gt 0
  let points = length(above)
  let crossings = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
  let loop_1hz_db = loop_db[0]
  let loop_1hz_re = real(loop[0])
  print crossings loop_1hz_db loop_1hz_re

  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=ugf_hz
  let pm_deg = 180 + phase_deg
  print pm_deg
else
  if swept eq 0
    echo "loop bench: the temperature sweep stopped short of the corner, so it gives no figures"
  end
  if same eq 0
    echo "loop bench: the operating points of the two injections differ by 1 mV or more, so it gives no figures"
  end
end
.endc
.end
