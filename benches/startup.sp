startup bench: settling and start-up after supply ramps of 1 us and 1 ms, with 0 and 10 pF on vref
* The operating point holds the loop in its running state by nodesets on every node. The
* transients start from a supply of 0 V without uic, so every node starts at 0 V.
.param ramp = 1u
.param cload = 0
.param rx_segments = 2
.param rx_length = 28.58u
.param rx_width = 1u

Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut vdd 0 vref bandgap
* With no segment of R5 the block ties e2 to gnd and has no node e2. This resistor of the bench
* then holds a node of that name at 0 V, so that the nodesets and the VCE of T2 read alike with
* and without R5; with R5 it draws under 0.1 pA from e2.
Re2 xdut.e2 0 1e12
Cload vref 0 {cload}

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

* With the default truncation-error tolerance (trtol = 7) one run on the extracted core stopped with
* 'timestep too small' in the 1 us ramp, and the settling moved by 1.7 us against a 10 ns limit on the
* step. With trtol = 1 it agrees with that limit within 0.2 us, in a fifth of the limit's run time.
.options method=trap trtol=1

.control
set numdgt=10

* The operating point is found first at 0 C, from the nodesets of 27 C, and carried to the
* corner's temperature by a sweep of at most 62.5 C a step (20 C below 0 C), for the reasons that
* the dc bench gives. Its last point is the operating point that the transients are judged against
* and becomes their nodesets, and a sweep that stops short of the corner by rounding gives no
* figures.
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
let vref_op = v(vref)[last]
let core_op_ua = i(vsense)[last] * 1e6
print vref_op core_op_ua
let held = v(vref)[last]
alterparam node_vref = $&held
foreach node n a b c1 e2 out z s2 p q
  let held = v(xdut.$node)[last]
  alterparam node_$node = $&held
end
reset

* windows of the running state, besides the 1% of the operating point
set vref_low = 0.9
set vref_high = 1.2
set core_low_ua = 2.5
set core_high_ua = 12

save vref vdd vsense#branch
foreach load 0 10p
  alterparam cload = $load
  foreach ramp 1u 1m
    alterparam ramp = $ramp
    reset
    if $ramp eq 1u
      tran 0.1u 201u
    else
      tran 1u 1.2m
    end
    wrdata startup_{$ramp}_{$load}.txt v(vref)

    * Settling ends where vref last leaves 1% of its operating point, interpolated between the two
    * points around it and counted from the end of the ramp. A vref outside 1% at the stop time
    * has not settled in the whole window of 200 us.
    let error = abs(v(vref) / {$op_plot}.vref_op - 1)
    let last = length(error) - 1
    let outside = vecmax((error gt 0.01) * vector(length(error)))
    let settle_us = 200
    if outside < last
      let inside = outside + 1
      let crossing = time[outside] + (time[inside] - time[outside]) * (error[outside] - 0.01) / (error[outside] - error[inside])
      let settle_us = (crossing - $ramp) * 1e6
    end
    if settle_us < 0
      let settle_us = 0
    end
    let vref_end = v(vref)[last]
    let core_end_ua = i(vsense)[last] * 1e6
    let started = (error[last] le 0.01) * (vref_end ge $vref_low) * (vref_end le $vref_high) * (core_end_ua ge $core_low_ua) * (core_end_ua le $core_high_ua)

    * A transient that ngspice stopped early settles and starts in nothing that it shows
    if time[last] < $ramp + 199.9u
      echo "startup bench: the transient stopped before the end of its window"
      let settle_us = 200
      let started = 0
    end
    * nor one judged against an operating point away from the corner's temperature
    let swept = {$op_plot}.swept
    if swept eq 0
      echo "startup bench: the temperature sweep stopped short of the corner"
      let settle_us = 200
      let started = 0
    end
    if $ramp eq 1u
      let settle_1us_us = settle_us
      let started_1us = started
      print settle_1us_us started_1us vref_end core_end_ua
    else
      let settle_1ms_us = settle_us
      let started_1ms = started
      print settle_1ms_us started_1ms vref_end core_end_ua
    end
  end
end
.endc
.end
