* current source into a node held only by a capacitor
I1 0 a 1m
C1 a 0 1p

.control
set num_threads=1
op
let v_a = v(a)
print v_a
.endc
.end
