* {title}
* A latch's hold, timed directly: the gate open, D brought to its kept level by an edge, the gate
* closed, then D moved to the new level the offset after the closing edge. Q's highest and lowest
* values from the start of that move on are printed.
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
Xdut {connections} {subckt}
{loads}

.control
set num_threads=1
set numdgt=12
tran {step} {stop} 0 {max_step}
meas tran q_high MAX v({output}) from={window} to={stop}
meas tran q_low MIN v({output}) from={window} to={stop}
print q_high
print q_low
.endc
.end
