cubic conductance fed by a current source, whose start the test changes
* As tests/cases/limits/cubic.sp: from 5e16 the first try needs 101 Newton iterations, one more
* than the configuration allows, and gmin and source stepping are off. Rstart only carries the
* start to a device value that the session reads back.
.param start=5e16
.option gminsteps=0 srcsteps=0
I1 0 a 1
B1 a 0 I = v(a) * v(a) * v(a)
.nodeset v(a)={start}
Rstart s 0 {start}
.end
