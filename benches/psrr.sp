psrr bench: rejection of the supply at vref, at 1 Hz, 100 Hz and 10 kHz

Vsupply vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref bandgap

.nodeset v(vref)=1.03 v(xdut.n)=0.96 v(xdut.a)=0.57 v(xdut.b)=0.57 v(xdut.c1)=0.54 v(xdut.e2)=0.03
+ v(xdut.out)=2.0 v(xdut.x)=1.1 v(xdut.y)=1.1 v(xdut.z)={vdd-0.7} v(xdut.w)=1.9
+ v(xdut.s2)={vdd} v(xdut.p)=0 v(xdut.q)={vdd}

.control
set numdgt=10
op
let vref_mv = v(vref) * 1e3
print vref_mv
ac dec 20 1 1e6
meas ac vref_1hz_db find vdb(vref) at=1
meas ac vref_100hz_db find vdb(vref) at=100
meas ac vref_10khz_db find vdb(vref) at=10e3
let psrr_1hz_db = -vref_1hz_db
let psrr_100hz_db = -vref_100hz_db
let psrr_10khz_db = -vref_10khz_db
print psrr_1hz_db psrr_100hz_db psrr_10khz_db
.endc
.end
