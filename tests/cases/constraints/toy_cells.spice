* Made-up cells for the constraint benches. While D and the clock are both high, a current charges
* Q at a fixed rate, so its edges are straight and it keeps whatever it reached. Q's 99 fF and the
* bench's 1 fF load are large enough that the solver's charge tolerance is a small part of a glitch.

.subckt toy_flop Q CLK D VDD VSS
* 6 mV/ps: Q crosses VDD/2 100 ps after the later of D and the clock
Bq VSS Q I = 600u * 0.25 * (1 + tanh(20 * (v(D) - 0.6))) * (1 + tanh(20 * (v(CLK) - 0.6))) * 0.5 * (1 + tanh(30 * (1.1 - v(Q))))
Cq Q VSS 99f
Rq Q VSS 1G
.ends

.subckt toy_latch Q D GATE VDD VSS
* 12 mV/ps: D rising w before the gate closes raises Q by w / 10 ps tenths of VDD
Bq VSS Q I = 1.2m * 0.25 * (1 + tanh(20 * (v(D) - 0.6))) * (1 + tanh(20 * (v(GATE) - 0.6))) * 0.5 * (1 + tanh(30 * (1.1 - v(Q))))
Cq Q VSS 99f
Rq Q VSS 1G
.ends
