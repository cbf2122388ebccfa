* plain setup transients {title}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
V_RESET_B RESET_B 0 {vdd}
* one clock pulse stores the old data, then the measured clock edge
V_CLK CLK 0 PWL(0 0 20p 0 51p {vdd} 320p {vdd} 351p 0 {clock_start} 0 {clock_end} {vdd})
V_D D 0 PULSE(0 {vdd} 1 {ramp} {ramp} 1 2)
Xdut Q Q_N CLK D RESET_B vdd_supply 0 sg13g2_dfrbp_1
C_Q Q 0 1f
C_Q_N Q_N 0 1f

.control
set num_threads=1
option reltol=1e-4
let data = vector(7)
let data[0] = 0
let data[1] = {vdd}
let data[3] = {ramp}
let data[4] = {ramp}
let data[5] = 1
let data[6] = 2
let starts = vector(3)
let starts[0] = {start_long}
let starts[1] = {start_at}
let starts[2] = {start_short}
let k = 0
while k < 3
  let data[2] = starts[k]
  alter @v_d[pulse] = data
  tran 1p {stop}
  meas tran crossing when v(q)=0.6 rise=last
  let final = v(q)[length(time) - 1]
  set run = $curplot
  setplot const
  if k = 0
    let q_long = {$run}.crossing
    let final_long = {$run}.final
  end
  if k = 1
    let q_at = {$run}.crossing
    let final_at = {$run}.final
  end
  if k = 2
    let q_short = {$run}.crossing
    let final_short = {$run}.final
  end
  destroy $run
  let k = k + 1
end
print q_long q_at q_short final_long final_at final_short
.endc
.end
