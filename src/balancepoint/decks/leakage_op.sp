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
let op_supply = -i(vdd)
{prints}
print op_supply
.endc
.end
