* {title}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
Xdut {connections} {subckt}
.ic v({node_a})={start_a} v({node_b})={start_b}

.control
set num_threads=1
option reltol=1e-6
tran {step} {stop}
let separation = v({node_a}) - v({node_b}) - ({distance})
meas tran t_small when separation={small} cross=1
meas tran t_large when separation={large} cross=1
let v_final_a = v({node_a})[length(v({node_a})) - 1]
let v_final_b = v({node_b})[length(v({node_b})) - 1]
print v_final_a v_final_b
.endc
.end
