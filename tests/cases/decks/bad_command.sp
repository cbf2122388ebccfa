* control block with a command ngspice does not know
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
frobnicate 3
let v_a = v(a)
print v_a
.endc
.end
