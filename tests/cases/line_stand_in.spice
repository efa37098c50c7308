* Stand-in for the bandgap in the tests of the line, noise and psrr benches. Above stand_knee, vref
* is stand_vref + stand_slope (V(vdd) - 3.3), and below it vref falls by stand_fall for each volt.
* vref sits behind stand_r from a noiseless source, so its noise is that of stand_r alone. Node n
* sits core_drop below vref, which sets the current that the bench reads through its copy of an
* Rx segment. The other nets that the benches carry sit at 0 V.
.subckt bandgap vdd gnd vref
Bsource source gnd V = v(vdd) > stand_knee ? stand_vref + stand_slope * (v(vdd) - 3.3) : stand_vref + stand_slope * (stand_knee - 3.3) - stand_fall * (stand_knee - v(vdd))
Rnoise source vref {stand_r}
Bn n gnd V = v(vref) - core_drop
Rload vdd gnd 1meg
* the nets whose operating point the benches carry from 27 C
Ra a gnd 1meg
Rb b gnd 1meg
Rc1 c1 gnd 1meg
Re2 e2 gnd 1meg
Rout out gnd 1meg
Rz z gnd 1meg
Rs2 s2 gnd 1meg
Rp p gnd 1meg
Rq q gnd 1meg
.ends
