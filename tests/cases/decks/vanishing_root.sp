* node equation whose real root disappears halfway through the transient
* B1 injects 1m*(v(a)^2 - 1 + time/1u) into node a, which has a root only until 1 us.
B1 0 a i = 1m*v(a)*v(a) - 1m*(1 - time/1u)
R1 a 0 1e12
C1 a 0 1f

.control
set num_threads=1
tran {step} {stop}
let v_final = v(a)[length(v(a)) - 1]
print v_final
.endc
.end
