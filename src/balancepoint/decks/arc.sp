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
option reltol={reltol} trtol={trtol} chgtol={chgtol}

* each point's input waves, and its load, stop and window times
{vectors}

let index = 0
while index < {count}
  set name = "$&index"
{alters}
  let load = loads[index]
{load_alters}
  let stop = stops[index]
{times}
  let arc_index = index
  print arc_index
  tran {step} $&stop 0 {max_step}
  set run = $curplot
{measures}
  setplot const
{records}
  destroy $run
  let index = index + 1
end
.endc
.end
