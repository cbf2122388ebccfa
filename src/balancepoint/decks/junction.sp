* {title}
{header}

* drain ramped across the swing with the channel off, so the bulk current carries the drain junction
Vd d 0 pwl(0 {v_start} {ramp} {v_stop})
Vg g 0 {v_off}
Vs s 0 {v_bulk}
Vb b 0 {v_bulk}
Xdev d g s b {model} {params}

.control
set num_threads=1
option reltol=1e-6
tran {step} {stop} 0 {step}
meas tran q_bulk integ i(vb) from=0 to={stop}
print q_bulk
.endc
.end
