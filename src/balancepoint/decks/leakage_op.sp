* leakage check {cell} {corner}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
Xdut {connections} {subckt}

.control
set num_threads=1
set numdgt=12
op
{power}
{prints}
print op_power
.endc
.end
