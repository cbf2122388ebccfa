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
dc vd {vd_down} {vd_up} {dv}
let id_drain = -i(vd)
let gds_fd = (id_drain[2] - id_drain[0]) / {dv2}
print gds_fd
destroy all

* second simulation of Cgg: gate charging current
ac lin 1 {freq} {freq}
let cgg_ac = -imag(i(vg)) / (2 * pi * {freq})
print cgg_ac
destroy all

* second simulation of Cgs, Cgd and the drain junction: AC on one terminal at a time
alter @vg[acmag] = 0
alter @vs[acmag] = 1
ac lin 1 {freq} {freq}
let cgs_ac = imag(i(vg)) / (2 * pi * {freq})
print cgs_ac
destroy all
alter @vs[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 {freq} {freq}
let cgd_ac = imag(i(vg)) / (2 * pi * {freq})
print cgd_ac
destroy all
alter @vd[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 {freq} {freq}
let cdb_ac = imag(i(vd)) / (2 * pi * {freq})
print cdb_ac
destroy all
alter @vb[acmag] = 0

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
