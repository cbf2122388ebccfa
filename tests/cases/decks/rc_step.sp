* RC step with one measurement out of reach
V1 in 0 pulse(0 1 0 1n 1n 1 2)
R1 in out {resistance}
C1 out 0 {capacitance}

.control
set num_threads=1
tran {step} {stop}
meas tran t_half when v(out)=0.5 rise=1
meas tran t_target when v(out)={target} rise=1
let v_final = v(out)[length(v(out)) - 1]
print v_final
print t_half
.endc
.end
