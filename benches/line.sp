line bench: line regulation from 2.7 V to 3.6 V and the lowest supply of the running state
* The figures do not depend on the corner's supply. The running state is found at it, as in the
* dc bench, and walked to 3.3 V, where both halves of the sweep start.
.param supply = {vdd}
.param rx_segments = 2
.param rx_length = 28.58u
.param rx_width = 1u

Vsupply vdd 0 {supply}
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
* the dc bench gives, and then to 3.3 V by a sweep of the supply. Its last point is the operating
* point of both halves of the supply sweep below and becomes their nodesets, and a temperature
* sweep that stops short of the corner by rounding gives no figures.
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
set op_plot = $curplot
let points = length(v(vref))
let last = points - 1
let swept = points eq steps + 1
let supply = v(vdd)[last]
if abs(supply - 3.3) > 1e-6
  let walk = 0.01
  if supply > 3.3
    let walk = -0.01
  end
  let held = v(vref)[last]
  alterparam node_vref = $&held
  foreach node n a b c1 e2 out z s2 p q
    let held = v(xdut.$node)[last]
    alterparam node_$node = $&held
  end
  reset
  * at 20 C and above its first point starts with dynamic gmin stepping, as the dc bench says
  dc vsupply $&supply 3.3 $&walk
  let swept = {$op_plot}.swept
  set op_plot = $curplot
  let last = length(v(vref)) - 1
  let swept = swept * (abs(v(vdd)[last] - 3.3) lt 1e-6)
end
let vref_op = v(vref)[last]
let core_ua = i(vsense)[last] * 1e6
print core_ua
let held = v(vref)[last]
alterparam node_vref = $&held
foreach node n a b c1 e2 out z s2 p q
  let held = v(xdut.$node)[last]
  alterparam node_$node = $&held
end
alterparam supply = 3.3
reset

* window of the core current, as the core_ua row
set core_low_ua = 2.5
set core_high_ua = 12
let running = (core_ua ge $core_low_ua) * (core_ua le $core_high_ua)

if swept * running
  * The supply is swept outward from 3.3 V in two halves, each from the running state. At 20 C
  * and above the first point of each starts with dynamic gmin stepping, as the dc bench says.
  dc vsupply 3.3 3.6 0.01
  set up_plot = $curplot
  let last = length(v(vdd)) - 1
  let vdd_end = v(vdd)[last]
  let vref_end = v(vref)[last]
  let vref_start = v(vref)[0]
  dc vsupply 3.3 1.8 -0.01
  let last = length(v(vdd)) - 1

  * Both halves must start in the state of the operating point, within 1 mV, and reach their
  * ends. Vref at 2.7 V is the point of the downward half 60 steps from its start.
  let index_27 = 60
  let whole = (abs({$up_plot}.vdd_end - 3.6) lt 1e-6) * (abs(v(vdd)[last] - 1.8) lt 1e-6)
  let whole = whole * (abs({$up_plot}.vref_start - {$op_plot}.vref_op) lt 1e-3) * (abs(v(vref)[0] - {$op_plot}.vref_op) lt 1e-3)
  if last ge index_27
    let whole = whole * (abs(v(vdd)[index_27] - 2.7) lt 1e-6)
  else
    let whole = 0
  end

  if whole
    let line_reg_mv_per_v = abs({$up_plot}.vref_end - v(vref)[index_27]) / 0.9 * 1e3

    * The lowest supply is the first crossing of 1% on the way down, interpolated between the
    * last point inside and the first point outside
    let error = abs(v(vref) / v(vref)[0] - 1)
    let count = length(error)
    let outside = (error gt 0.01) * vector(count) + (error le 0.01) * count
    let first = vecmin(outside)
    if first < count
      let inside = first - 1
      let vdd_min_v = v(vdd)[inside] + (v(vdd)[first] - v(vdd)[inside]) * (0.01 - error[inside]) / (error[first] - error[inside])
    else
      echo "line bench: Vref stays within 1% down to 1.8 V, the end of the sweep"
      let vdd_min_v = v(vdd)[last]
    end
    print line_reg_mv_per_v vdd_min_v
  else
    echo "line bench: a half of the sweep stopped early or started away from the operating point, so it gives no figures"
  end
else
  if swept eq 0
    echo "line bench: the sweep of the temperature or of the supply stopped short of its end, so it gives no figures"
  end
  if running eq 0
    echo "line bench: the core current lies outside the core_ua window, so the sweep gives no figures"
  end
end
.endc
.end
