* Stand-in for the bandgap in the tests of the startup bench's figures. Its operating point puts
* vref at vop. In a transient vref rises as vend (1 - exp(-t / 10 us)), and node n sits core_drop
* below it, which sets the current that the bench reads through its copy of an Rx segment. The
* other nets that the bench carries sit at 0 V.
.subckt bandgap vdd gnd vref
Bvref vref gnd V = time > 0 ? vend * (1 - exp(-time / 10u)) : vop
Bn n gnd V = v(vref) - core_drop
Rload vdd gnd 1meg
* the nets whose operating point the bench carries from 27 C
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
