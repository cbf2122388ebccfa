* {title}
{header}
.include {netlist}

Vdd vdd_supply 0 {vdd}
{sources}
Xdut {connections} {subckt}
{loads}
{initial}

.control
set num_threads=1
set numdgt=17
option reltol={reltol} chgtol={chgtol} trtol={trtol}
let vdd = {vdd}
let first = {first}
* +1: the moving edge comes the offset after the related edge, -1: before it
let sign = {sign}
let from_moving = {from_moving}
let q_start = {q_start}
let q_target = {q_target}
let rising = {rising}
* 1: push-out of the delay against the reference run, 0: glitch on Q against its start
let push = {push}
let limit = {limit}
let hard_fail = {hard_fail}
let band = {band}
let reference = {reference}
* 1: the reference run has no moving edge at all
let reference_far = {reference_far}
let settle = {settle}
let settle_reference = {settle_reference}

* the points, each bisected in turn: its ramps, its reference offset and its starting bracket; each
* vector holds one spare entry, because ngspice cannot index a vector of length one
let points = {points}
let point_ramp_related = vector(points + 1)
let point_ramp_moving = vector(points + 1)
let point_reference_offset = vector(points + 1)
let point_high = vector(points + 1)
let point_low = vector(points + 1)
let point_width = vector(points + 1)
let point_halvings = vector(points + 1)
let point_widenings = vector(points + 1)
{point_values}

* the edges go in as vectors, because $& would round their times to six digits
let related_pulse = vector(7)
let related_pulse[0] = 0
let related_pulse[1] = {related_step}
let related_pulse[5] = 1
let related_pulse[6] = 2
let moving_pulse = vector(7)
let moving_pulse[0] = 0
let moving_pulse[1] = {moving_step}
let moving_pulse[5] = 1
let moving_pulse[6] = 2

let index = 0
let point = 0
while point < points
let ramp_related = point_ramp_related[point]
let ramp_moving = point_ramp_moving[point]
let reference_offset = point_reference_offset[point]
let high = point_high[point]
let low = point_low[point]
let width = point_width[point]
let halvings = point_halvings[point]
let widenings = point_widenings[point]
let related_pulse[3] = ramp_related
let related_pulse[4] = ramp_related
let moving_pulse[3] = ramp_moving
let moving_pulse[4] = ramp_moving

* bisection state
let long = 0
let phase = 1
if reference = 1
  let phase = 0
end
let widened = 0
let halved = 0
let high_pass = 0
let low_pass = 0
let done = 0
while done = 0
* phases: 0 reference, 1 high end, 2 low end, 3 halving
  let offset = reference_offset
  if phase = 1
    let offset = high
  end
  if phase = 2
    let offset = low
  end
  if phase = 3
    let offset = (low + high) / 2
  end
  let far = 0
  if phase = 0
    let far = reference_far
  end

* the edges of this run, both ramps starting at first or later
  let t_related = first + ramp_related / 2
  let lead = first + ramp_moving / 2 - sign * offset
  if far = 0
    if lead > t_related
      let t_related = lead
    end
  end
  let t_moving = t_related + sign * offset
  let related_pulse[2] = t_related - ramp_related / 2
  let moving_pulse[2] = t_moving - ramp_moving / 2
  let t_end = t_related + ramp_related / 2
  if far = 1
    let moving_pulse[2] = 1
  else
    if t_moving + ramp_moving / 2 > t_end
      let t_end = t_moving + ramp_moving / 2
    end
  end
  alter @v_related[pulse] = related_pulse
  alter @v_moving[pulse] = moving_pulse
  let t_from = t_related
  if from_moving = 1
    let t_from = t_moving
  end
  let stop = t_end + settle
  if phase = 0
    let stop = t_end + settle_reference
  else
    if push = 1
      if t_from + 1.25 * long + settle / 2 > stop
        let stop = t_from + 1.25 * long + settle / 2
      end
    end
  end
  let stop = 1e-12 * floor(1e12 * stop + 1)

* Q's start, end, largest excursions and last crossing of VDD/2 towards its target
  tran {step} $&stop 0 {max_step}
  set run = $curplot
  let n = length(time)
  let out = v({output})
  let begin = out[0]
  let final = out[n - 1]
  let reached = time[n - 1]
  let glitch = vecmax(abs(out - q_start))
  let distance = abs(out - q_target)
  let entry = vecmin(time + (distance gt band))
  let excursion = vecmax(distance * (time ge entry))
  if rising = 1
    let side = out ge vdd / 2
  else
    let side = out le vdd / 2
  end
  let k = vecmax(vector(n) * (1 - side))
  let crossing = 1
  if k < n - 1
    if side[k] = 0
      let crossing = time[k] + (vdd / 2 - out[k]) * (time[k + 1] - time[k]) / (out[k + 1] - out[k])
    end
  end
  setplot const
  let begin = {$run}.begin
  let final = {$run}.final
  let reached = {$run}.reached
  let glitch = {$run}.glitch
  let entry = {$run}.entry
  let excursion = {$run}.excursion
  let crossing = {$run}.crossing
  destroy $run

* a push-out run that ends wrong, leaves the band again or never crosses is a hard fail
  let delay = crossing - t_from
  let metric = glitch / vdd
  if push = 1
    let metric = hard_fail
    let good = 1
    if abs(final - q_target) > band
      let good = 0
    end
    if entry >= 1
      let good = 0
    end
    if excursion > band
      let good = 0
    end
    if crossing >= 1
      let good = 0
    end
    if good = 1
      if phase = 0
        let long = delay
      end
      let metric = delay / long - 1
    end
  end
  let pass = 0
  if metric <= limit
    let pass = 1
  end
  if reached < stop * 0.999999
    let pass = 0
    let metric = hard_fail
  end

* record
  let run_point = point
  let run_index = index
  let run_phase = phase
  let run_offset = offset
  let run_stop = stop
  let run_reached = reached
  let run_start = begin
  let run_final = final
  let run_delay = delay
  let run_glitch = glitch
  let run_excursion = excursion
  let run_metric = metric
  let run_pass = pass
  print run_point run_index run_phase run_offset run_stop run_reached
  print run_start
  print run_final run_delay run_glitch run_excursion run_metric run_pass
  let index = index + 1

* the reference must pass, the ends must straddle, then a fixed count of halvings
  let decide = 0
  if phase = 3
    if pass = 1
      let high = offset
    else
      let low = offset
    end
    let halved = halved + 1
    if halved >= halvings
      let done = 1
    end
  end
  if phase = 2
    let low_pass = pass
    let decide = 1
  end
  if phase = 1
    let high_pass = pass
    let phase = 2
    if widened > 0
      let decide = 1
    end
  end
  if phase = 0
    if pass = 0
      let done = 1
    end
    let phase = 1
  end
  if decide = 1
    let phase = 3
    if high_pass = 0
      let phase = 1
    end
    if low_pass = 1
      if high_pass = 1
        let phase = 2
      end
    end
    if phase < 3
* a bracket that does not straddle moves by its width towards the missing side
      if widened >= widenings
        let done = 1
      end
      let widened = widened + 1
      if phase = 1
        let low = high
        let low_pass = 0
        let high = high + width
      else
        let high = low
        let high_pass = 1
        let low = low - width
      end
    else
      if halvings = 0
        let done = 1
      end
    end
  end
end
let point = point + 1
end
.endc
.end
