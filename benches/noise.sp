noise bench: noise of vref, spot at 100 Hz and 10 kHz and integrated over two bands
.param rx_segments = 2
.param rx_length = 28.58u
.param rx_width = 1u

* .noise needs an input source with an ac value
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

* Each noise analysis keeps its operating point in a plot of its own (op1 and op2), whose core
* currents are judged, so that no other operating point is taken for them. At 20 C and above
* each one starts with dynamic gmin stepping, as the dc bench says.
option keepopinfo

* ngspice integrates the noise over the range of each analysis, so each band has its own. The
* spot figures are read at points of the first band's grid, which holds 100 Hz and 10 kHz.
noise v(vref) vsupply dec 20 10 100k
set band_plot = $curplot
let band_uv = onoise_total * 1e6
setplot previous
set spot_plot = $curplot
let count = length(frequency)
let at_100 = vecmax((abs(frequency / 100 - 1) lt 1e-6) * vector(count))
let at_10k = vecmax((abs(frequency / 10e3 - 1) lt 1e-6) * vector(count))
let on_grid = (abs(frequency[at_100] / 100 - 1) lt 1e-6) * (abs(frequency[at_10k] / 10e3 - 1) lt 1e-6)
let spot_100_nv = onoise_spectrum[at_100] * 1e9
let spot_10k_nv = onoise_spectrum[at_10k] * 1e9
noise v(vref) vsupply dec 20 0.1 10
let swept = {$sweep_plot}.swept
let on_grid = {$spot_plot}.on_grid
let core_ua = op1.vsense#branch * 1e6
let core_2_ua = op2.vsense#branch * 1e6
print core_ua core_2_ua

* window of the core current in both operating points, as the core_ua row
set core_low_ua = 2.5
set core_high_ua = 12
let running = (core_ua ge $core_low_ua) * (core_ua le $core_high_ua) * (core_2_ua ge $core_low_ua) * (core_2_ua le $core_high_ua)

if swept * running * on_grid
  let noise_100hz_nv = {$spot_plot}.spot_100_nv
  let noise_10khz_nv = {$spot_plot}.spot_10k_nv
  let noise_10hz_100khz_uv = {$band_plot}.band_uv
  let noise_0p1hz_10hz_uv = onoise_total * 1e6
  print noise_100hz_nv noise_10khz_nv noise_10hz_100khz_uv noise_0p1hz_10hz_uv
else
  if swept eq 0
    echo "noise bench: the temperature sweep stopped short of the corner, so it gives no figures"
  end
  if running eq 0
    echo "noise bench: the core current lies outside the core_ua window, so the noise gives no figures"
  end
  if on_grid eq 0
    echo "noise bench: the grid of the first band misses 100 Hz or 10 kHz, so it gives no figures"
  end
end
.endc
.end
