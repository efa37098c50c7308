cubic conductance fed by a current source, started far from its operating point
* Far from the answer each Newton step divides v(a) by 1.5, so the iterations of the first try
* grow with the logarithm of the start. Gmin and source stepping are off, so that the first try
* alone decides. From 4e16 the first try takes 100 iterations at reltol = 1e-4.
.param start=4e16
.option gminsteps=0 srcsteps=0
I1 0 a 1
B1 a 0 I = v(a) * v(a) * v(a)
.nodeset v(a)={start}

.control
op
rusage totiter
print v(a)
.endc
.end
