current source into a capacitor, which has no operating point
I1 0 a 1u
C1 a 0 1p

.control
op
print v(a)
.endc
.end
