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
* small-signal capacitance of the pin at evenly spaced biases from 0 to VDD
let index = 0
while index < {count}
  let bias = index * {vdd} / ({count} - 1)
  alter v_{pin} dc = bias
  ac lin 1 {frequency} {frequency}
  set run = $curplot
  let farads = -imag(i(v_{pin})) / (2 * pi * {frequency})
  setplot const
  let arc_index = index
  let arc_bias = bias
  let arc_farads = {$run}.farads
  print arc_index arc_bias arc_farads
  destroy $run
  let index = index + 1
end
.endc
.end
