* {title}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
Xdut {connections} {subckt}
{loads}

.control
set num_threads=1
set numdgt=17
option reltol={reltol} chgtol={chgtol} trtol={trtol}
tran {step} {stop} 0 {max_step}
let last = length(time) - 1
{prints}
.endc
.end
