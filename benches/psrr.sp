psrr bench: rejection of the supply at vref, at 1 Hz, 100 Hz and 10 kHz
.param rx_segments = 2
.param rx_length = 28.58u
.param rx_width = 1u

Vsupply vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref bandgap
* With no segment of R5 the block ties e2 to gnd and has no node e2. This resistor of the bench
* then holds a node of that name at 0 V, so that the nodesets and the VCE of T2 read alike with
* and without R5; with R5 it draws under 0.1 pA from e2.
Re2 xdut.e2 0 1e12

* core current, as in the dc bench
Esense sense 0 vref xdut.n {1 / rx_segments}
Vsense sense sense_r 0
XRsense sense_r 0 0 rppd w={rx_width} l={rx_length}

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

* The ac analysis keeps its operating point in a plot of its own (op1), whose core current is
* judged, so that no second operating point is taken for it. At 20 C and above each one starts
* with dynamic gmin stepping, as the dc bench says.
option keepopinfo
ac dec 20 1 1e6
let vref_mv = op1.v(vref) * 1e3
let core_ua = op1.vsense#branch * 1e6
print vref_mv core_ua

* window of the core current, as the core_ua row
set core_low_ua = 2.5
set core_high_ua = 12
let running = (core_ua ge $core_low_ua) * (core_ua le $core_high_ua)

let swept = {$sweep_plot}.swept
if swept * running
  meas ac vref_1hz_db find vdb(vref) at=1
  meas ac vref_100hz_db find vdb(vref) at=100
  meas ac vref_10khz_db find vdb(vref) at=10e3
  let psrr_1hz_db = -vref_1hz_db
  let psrr_100hz_db = -vref_100hz_db
  let psrr_10khz_db = -vref_10khz_db
  print psrr_1hz_db psrr_100hz_db psrr_10khz_db
else
  if swept
    echo "psrr bench: the core current lies outside the core_ua window, so the rejection gives no figures"
  else
    echo "psrr bench: the temperature sweep stopped short of the corner, so it gives no figures"
  end
end
.endc
.end
