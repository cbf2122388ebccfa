* {title}
{header}

Vd d 0 {vd}
Vg g 0 dc {vg} ac 1
Vs s 0 {vs}
Vb b 0 {vb}
Xdev d g s b {model} {params}

.control
set num_threads=1
op
{op_prints}
let gm_sim = @{instance}[gm]
print gm_sim

* second simulation of gm: central difference of Id
dc vg {vg_down} {vg_up} {dv}
let id_step = -i(vd)
let gm_fd = (id_step[2] - id_step[0]) / {dv2}
print gm_fd
destroy all

* second simulation of Cgg: gate charging current
ac lin 1 {freq} {freq}
let cgg_ac = -imag(i(vg)) / (2 * pi * {freq})
print cgg_ac
destroy all

* gate and drain sweeps around the bias
dc vg {vg_start} {vg_stop} {vg_step}
wrdata gate_sweep.txt -i(vd)
destroy all
dc vd {vd_start} {vd_stop} {vd_step}
wrdata drain_sweep.txt -i(vd)
destroy all
{extra}
.endc
.end
