core bench: bandgap_core with equal forced collector currents
* Ic1 feeds the collector of T1 and the base of T2, and Ie2 draws the emitter
* current of T2, so both collectors carry ibranch less the base current of T2.
* T1 is diode connected through an ideal buffer, so VBE1 = v(c1), VBE2 = v(c1) - v(e2)
* and dvbe = v(e2). Node b follows node a, as the amplifier holds it in the block.

.param ibranch = 1.5u

* The shorted dummies of the array leave near-singular nodes inside their models, on which
* the default solver stalled in some mismatch samples at 125 C. KLU solved every one.
.option klu

Vsupply vdd 0 {vdd}
Ic1 vdd c1 {ibranch}
Ebase a 0 c1 0 1
Ie2 e2 0 {ibranch}
Ehold hold 0 a 0 1
Vsense hold b 0
Eshort short 0 c1 0 1
Rshort short e2 1e12
Bthermal vt 0 V = 8.617333262e-5 * (temper + 273.15)
Xdut a b c1 e2 0 bandgap_core

.control
op
let dvbe_vt = v(e2) / v(vt)
let dvbe_mv = v(e2) * 1e3
let core_ua = i(vsense) * 1e6
print dvbe_vt dvbe_mv core_ua

* Leakage of node b with T2 off (its emitter on its base) and node b held where it was
alter Ie2 dc = 0
alter Rshort = 1k
op
let leak_b_na = i(vsense) * 1e9
print leak_b_na
.endc

.end
