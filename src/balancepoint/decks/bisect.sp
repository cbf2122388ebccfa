* {title}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
* a first clock pulse stores the old data in a flip-flop's slave
V_clock {clock} 0 PWL(0 {clock_from} {prime_start} {clock_from} {prime_closed} {clock_to} {prime_end} {clock_to}
+ {prime_open} {clock_from} {clock_delay} {clock_from} {clock_edge} {clock_to}{clock_tail})
V_data {data} 0 PULSE({data_old} {data_new} {data_delay} {ramp} {ramp} 1 2)
Xdut {connections} {subckt}
{loads}

.control
set num_threads=1
set numdgt=17
option reltol={reltol}
let vdd = {vdd}
let stop_base = {stop}
let stop_slope = {stop_slope}
let bracket = {high} - {low}
let clock50 = {clock_delay} + {ramp} / 2
let low = {low}
let high = {high}
let ramp = {ramp}
let runs = {halvings} + 2
let outcome_high = 0
* no run stops before stop_min; a handover run must outlast the falling clock edge
let stop_min = {stop_min}
* 1: the pair's polarity is taken from the first run, which captures, where an operating point
* cannot give it (a flip-flop's slave pair is held by the master or by itself)
let polarity_first = {polarity_first}

* the data edge goes in as a vector, because $& would round its time to six digits
let data_pulse = vector(7)
let data_pulse[0] = {data_old}
let data_pulse[1] = {data_new}
let data_pulse[3] = ramp
let data_pulse[4] = ramp
let data_pulse[5] = 1
let data_pulse[6] = 2

* polarity of new data: the master follows D while the clock holds it open
let polarity = 1
if polarity_first = 0
  alter @v_data[pulse] = [ {data_new} {data_old} 1 {ramp} {ramp} 1 2 ]
  op
  set point = $curplot
  setplot const
  let difference = {$point}.{pair_a} - {$point}.{pair_b}
  let polarity = difference / abs(difference)
  destroy $point
  print polarity
end

* listed offsets, when given, are run as they are, without a bracket or halvings
let listed = {listed}
let offsets = vector({count})
{offsets}
* a listed offset's own stop time, where one is given
let stops = vector({count}) * 0
{stops}
if listed > 0
  let runs = listed
end

let index = 0
while index < runs
  if listed > 0
    let offset = offsets[index]
  else
    if index = 0
      let offset = high
    else
      if index = 1
        let offset = low
      else
        let offset = (low + high) / 2
      end
    end
  end
* deeper runs resolve later, by tau for each e-fold of the bracket
  let stop = stop_base + stop_slope * ln(bracket / (high - low))
  if listed > 0
    if stops[index] > 0
      let stop = stops[index]
    end
  end
  if stop < stop_min
    let stop = stop_min
  end
* whole 10 ps, because tran takes the stop time with six digits
  let stop = 1e-11 * floor(1e11 * stop + 1)
  let data_pulse[2] = clock50 - offset - ramp / 2
  alter @v_data[pulse] = data_pulse
  tran {step} $&stop
  set run = $curplot
  set name = "$&index"
  wrdata run_{$name}.txt {waves}
  let last = length(time) - 1
  let final_a = {pair_a}[last]
  let final_b = {pair_b}[last]
  let final_time = time[last]
  setplot const
  if polarity_first = 1
    if index = 0
      let difference = {$run}.final_a - {$run}.final_b
      let polarity = difference / abs(difference)
      print polarity
    end
  end
  let reached = {$run}.final_time
  let separation = polarity * ({$run}.final_a - {$run}.final_b)
  destroy $run

* capture 1, fail -1, unresolved 0
  let outcome = 0
  if reached >= stop * 0.999999
    if separation > 0.8 * vdd
      let outcome = 1
    end
    if separation < -0.8 * vdd
      let outcome = -1
    end
  end
  let run_index = index
  let run_stop = stop
  let run_offset = offset
  let run_outcome = outcome
  let run_reached = reached
  let run_separation = separation
  print run_index run_stop run_offset run_outcome run_reached run_separation

  if listed > 0
    let index = index + 1
    continue
  end
  if index = 0
    let outcome_high = outcome
  end
  if index = 1
    if outcome_high - outcome < 2
      let index = runs
    end
  end
  if index > 1
    if outcome = 1
      let high = offset
    end
    if outcome = -1
      let low = offset
    end
    if outcome = 0
      let index = runs
    end
  end
  let index = index + 1
end
.endc
.end
