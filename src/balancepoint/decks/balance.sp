* {title}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
Xdut {connections} {subckt}
{tie}

.control
set num_threads=1
option gmin=1e-15
op
{prints}
.endc
.end
