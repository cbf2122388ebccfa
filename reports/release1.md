# Release 1: balance point, device benches and hand model

Made by `balancepoint release1 --jobs 6` at commit 8f92471, 2026-12-22 03:26 UTC. It covers 30 cell-corners: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 at tt, ss, ff, sf, fs.
The run took 26.6 s of wall time on 6 workers.

Each cell is held with its master loop closed (clock at its closed level, data low, reset inactive). The balance point ties the two master storage nodes through 0 V, and the saddle is the operating point without the tie, reached from a `.nodeset` of every net at its balance-point voltage. Every device of the master loop is then simulated alone at its balance-point bias.

## Balance and saddle points

| Cell | Corner | Vbal (V) | Tie current (uA) | Saddle node A (V) | Saddle node B (V) | Distance (mV) | Outputs at the saddle (V) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 0.5970 | -0.742 | net6 0.6004 | net4 0.5891 | 11.33 | Q 0.000, Q_N 0.881 |
| sg13g2_dfrbp_2 | tt | 0.5970 | -0.742 | net6 0.6004 | net4 0.5891 | 11.33 | Q 0.000, Q_N 0.881 |
| sg13g2_dfrbpq_1 | tt | 0.5970 | -0.742 | net6 0.6004 | net4 0.5891 | 11.33 | Q 0.000 |
| sg13g2_sdfrbp_1 | tt | 0.5970 | -0.742 | net6 0.6004 | net4 0.5891 | 11.33 | Q 0.000, Q_N 0.881 |
| sg13g2_dlhq_1 | tt | 0.5995 | -1.705 | qint 0.6069 | qint_b 0.5832 | 23.70 | Q 0.961 |
| sg13g2_dllrq_1 | tt | 0.5995 | -1.701 | qint 0.6080 | qint_b 0.5832 | 24.89 | Q 0.962 |
| sg13g2_dfrbp_1 | ss | 0.5380 | -0.275 | net6 0.5405 | net4 0.5322 | 8.25 | Q 0.001, Q_N 0.750 |
| sg13g2_dfrbp_2 | ss | 0.5380 | -0.275 | net6 0.5405 | net4 0.5322 | 8.25 | Q 0.000, Q_N 0.750 |
| sg13g2_dfrbpq_1 | ss | 0.5380 | -0.275 | net6 0.5405 | net4 0.5322 | 8.25 | Q 0.001 |
| sg13g2_sdfrbp_1 | ss | 0.5380 | -0.275 | net6 0.5405 | net4 0.5322 | 8.25 | Q 0.000, Q_N 0.750 |
| sg13g2_dlhq_1 | ss | 0.5407 | -0.646 | qint 0.5461 | qint_b 0.5282 | 17.87 | Q 0.810 |
| sg13g2_dllrq_1 | ss | 0.5400 | -0.612 | qint 0.5459 | qint_b 0.5282 | 17.69 | Q 0.810 |
| sg13g2_dfrbp_1 | ff | 0.6577 | -1.452 | net6 0.6612 | net4 0.6494 | 11.87 | Q 0.001, Q_N 0.973 |
| sg13g2_dfrbp_2 | ff | 0.6577 | -1.452 | net6 0.6612 | net4 0.6494 | 11.87 | Q 0.000, Q_N 0.973 |
| sg13g2_dfrbpq_1 | ff | 0.6577 | -1.452 | net6 0.6612 | net4 0.6494 | 11.87 | Q 0.001 |
| sg13g2_sdfrbp_1 | ff | 0.6577 | -1.452 | net6 0.6612 | net4 0.6494 | 11.87 | Q 0.000, Q_N 0.973 |
| sg13g2_dlhq_1 | ff | 0.6595 | -4.391 | qint 0.6696 | qint_b 0.6379 | 31.70 | Q 1.098 |
| sg13g2_dllrq_1 | ff | 0.6618 | -4.885 | qint 0.6754 | qint_b 0.6377 | 37.65 | Q 1.098 |
| sg13g2_dfrbp_1 | sf | 0.6292 | -0.396 | net6 0.6310 | net4 0.6251 | 5.93 | Q 0.003, Q_N 0.832 |
| sg13g2_dfrbp_2 | sf | 0.6292 | -0.396 | net6 0.6310 | net4 0.6251 | 5.93 | Q 0.001, Q_N 0.832 |
| sg13g2_dfrbpq_1 | sf | 0.6292 | -0.396 | net6 0.6310 | net4 0.6251 | 5.93 | Q 0.003 |
| sg13g2_sdfrbp_1 | sf | 0.6292 | -0.396 | net6 0.6310 | net4 0.6251 | 5.93 | Q 0.001, Q_N 0.832 |
| sg13g2_dlhq_1 | sf | 0.6317 | -1.362 | qint 0.6374 | qint_b 0.6189 | 18.52 | Q 0.927 |
| sg13g2_dllrq_1 | sf | 0.6321 | -1.407 | qint 0.6390 | qint_b 0.6188 | 20.15 | Q 0.927 |
| sg13g2_dfrbp_1 | fs | 0.5639 | -1.022 | net6 0.5687 | net4 0.5528 | 15.86 | Q 0.000, Q_N 0.915 |
| sg13g2_dfrbp_2 | fs | 0.5639 | -1.022 | net6 0.5687 | net4 0.5528 | 15.86 | Q 0.000, Q_N 0.915 |
| sg13g2_dfrbpq_1 | fs | 0.5639 | -1.022 | net6 0.5687 | net4 0.5528 | 15.86 | Q 0.000 |
| sg13g2_sdfrbp_1 | fs | 0.5639 | -1.022 | net6 0.5687 | net4 0.5528 | 15.86 | Q 0.000, Q_N 0.915 |
| sg13g2_dlhq_1 | fs | 0.5664 | -1.980 | qint 0.5751 | qint_b 0.5471 | 27.95 | Q 0.985 |
| sg13g2_dllrq_1 | fs | 0.5661 | -1.944 | qint 0.5760 | qint_b 0.5471 | 28.88 | Q 0.985 |

## The flip-flops' shared master

The flip-flops share one master latch, so their balance voltages must agree within 1 mV at each corner. The last column is the capacitance of the storage node that carries the slave's input through the open transmission gate, which is where each flip-flop's slave and output stage load the master.

| Corner | Flip-flops | Lowest Vbal (V) | Highest Vbal (V) | Spread (uV) | Slave-side node (fF) |
|---|---|---|---|---|---|
| tt | 4 | 0.5970182 (sg13g2_dfrbp_1) | 0.5970182 (sg13g2_dfrbp_1) | 0.0 | net4 11.4 (sg13g2_dfrbpq_1) to 16 (sg13g2_dfrbp_2) |
| ss | 4 | 0.5380218 (sg13g2_dfrbp_1) | 0.5380218 (sg13g2_dfrbp_1) | 0.0 | net4 10.8 (sg13g2_dfrbpq_1) to 15.1 (sg13g2_dfrbp_2) |
| ff | 4 | 0.6576806 (sg13g2_dfrbp_1) | 0.6576806 (sg13g2_dfrbp_1) | 0.0 | net4 11.9 (sg13g2_dfrbpq_1) to 17 (sg13g2_dfrbp_2) |
| sf | 4 | 0.6292440 (sg13g2_dfrbp_1) | 0.6292440 (sg13g2_dfrbp_1) | 0.0 | net4 11.3 (sg13g2_dfrbpq_1) to 16 (sg13g2_dfrbp_2) |
| fs | 4 | 0.5638899 (sg13g2_dfrbp_1) | 0.5638899 (sg13g2_dfrbp_1) | 0.0 | net4 11.3 (sg13g2_dfrbpq_1) to 15.9 (sg13g2_dfrbp_2) |

The widest spread is 0.0 uV, within the 1 mV bound.
The slave's load does not move the balance point to the 0.1 uV to which ngspice prints it, although it takes the slave-side node from 11.9 fF in sg13g2_dfrbpq_1 to 17 fF in sg13g2_dfrbp_2 at ff. At DC the slave's input is gates and the drains of its own off feedback switches, so its load reaches the operating point only through leakage. It acts on the dynamics instead, which release 2 measures as tau.

## Storage-node capacitance

The capacitance of each storage node is summed from the devices' own operating-point figures (intrinsic terms, overlaps and junctions), with the nets that a closed switch joins to it. Each device's figures go on the ends that PSP takes as drain and source, the end at the higher potential being an nMOS drain, whatever order the netlist names them in. The second simulation forces every other net at its balance-point voltage and reads Im(I)/(omega V) at 10 MHz. The check fails a run beyond 5%.

| Cell | Corner | Node | Nets | Summed (fF) | AC (fF) | Difference (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | net6 | net6 | 4.45 | 4.46 | -0.14 |
| sg13g2_dfrbp_1 | tt | net4 | net4 net5 | 14.1 | 14.1 | -0.12 |
| sg13g2_dfrbp_2 | tt | net6 | net6 | 4.45 | 4.46 | -0.14 |
| sg13g2_dfrbp_2 | tt | net4 | net4 net5 | 16 | 16 | -0.12 |
| sg13g2_dfrbpq_1 | tt | net6 | net6 | 4.45 | 4.46 | -0.14 |
| sg13g2_dfrbpq_1 | tt | net4 | net4 net5 | 11.4 | 11.4 | -0.13 |
| sg13g2_sdfrbp_1 | tt | net6 | net6 | 4.45 | 4.46 | -0.14 |
| sg13g2_sdfrbp_1 | tt | net4 | net4 net5 | 13.8 | 13.8 | -0.13 |
| sg13g2_dlhq_1 | tt | qint | qint | 5.01 | 5.01 | -0.13 |
| sg13g2_dlhq_1 | tt | qint_b | qint_b | 5.58 | 5.6 | -0.23 |
| sg13g2_dllrq_1 | tt | qint | qint | 4.74 | 4.75 | -0.14 |
| sg13g2_dllrq_1 | tt | qint_b | qint_b | 6.23 | 6.25 | -0.20 |
| sg13g2_dfrbp_1 | ss | net6 | net6 | 4.3 | 4.3 | -0.10 |
| sg13g2_dfrbp_1 | ss | net4 | net4 net5 | 13.3 | 13.4 | -0.09 |
| sg13g2_dfrbp_2 | ss | net6 | net6 | 4.3 | 4.3 | -0.10 |
| sg13g2_dfrbp_2 | ss | net4 | net4 net5 | 15.1 | 15.1 | -0.09 |
| sg13g2_dfrbpq_1 | ss | net6 | net6 | 4.3 | 4.3 | -0.10 |
| sg13g2_dfrbpq_1 | ss | net4 | net4 net5 | 10.8 | 10.8 | -0.10 |
| sg13g2_sdfrbp_1 | ss | net6 | net6 | 4.3 | 4.3 | -0.10 |
| sg13g2_sdfrbp_1 | ss | net4 | net4 net5 | 13 | 13.1 | -0.09 |
| sg13g2_dlhq_1 | ss | qint | qint | 4.85 | 4.86 | -0.09 |
| sg13g2_dlhq_1 | ss | qint_b | qint_b | 5.31 | 5.32 | -0.17 |
| sg13g2_dllrq_1 | ss | qint | qint | 4.6 | 4.6 | -0.09 |
| sg13g2_dllrq_1 | ss | qint_b | qint_b | 6 | 6.01 | -0.14 |
| sg13g2_dfrbp_1 | ff | net6 | net6 | 4.62 | 4.63 | -0.20 |
| sg13g2_dfrbp_1 | ff | net4 | net4 net5 | 14.9 | 14.9 | -0.17 |
| sg13g2_dfrbp_2 | ff | net6 | net6 | 4.62 | 4.63 | -0.20 |
| sg13g2_dfrbp_2 | ff | net4 | net4 net5 | 17 | 17 | -0.16 |
| sg13g2_dfrbpq_1 | ff | net6 | net6 | 4.62 | 4.63 | -0.20 |
| sg13g2_dfrbpq_1 | ff | net4 | net4 net5 | 11.9 | 12 | -0.20 |
| sg13g2_sdfrbp_1 | ff | net6 | net6 | 4.62 | 4.63 | -0.20 |
| sg13g2_sdfrbp_1 | ff | net4 | net4 net5 | 14.5 | 14.6 | -0.18 |
| sg13g2_dlhq_1 | ff | qint | qint | 5.17 | 5.18 | -0.20 |
| sg13g2_dlhq_1 | ff | qint_b | qint_b | 5.87 | 5.89 | -0.36 |
| sg13g2_dllrq_1 | ff | qint | qint | 4.9 | 4.91 | -0.22 |
| sg13g2_dllrq_1 | ff | qint_b | qint_b | 6.49 | 6.51 | -0.30 |
| sg13g2_dfrbp_1 | sf | net6 | net6 | 4.46 | 4.47 | -0.14 |
| sg13g2_dfrbp_1 | sf | net4 | net4 net5 | 14.1 | 14.1 | -0.12 |
| sg13g2_dfrbp_2 | sf | net6 | net6 | 4.46 | 4.47 | -0.14 |
| sg13g2_dfrbp_2 | sf | net4 | net4 net5 | 16 | 16 | -0.12 |
| sg13g2_dfrbpq_1 | sf | net6 | net6 | 4.46 | 4.47 | -0.14 |
| sg13g2_dfrbpq_1 | sf | net4 | net4 net5 | 11.3 | 11.4 | -0.13 |
| sg13g2_sdfrbp_1 | sf | net6 | net6 | 4.46 | 4.47 | -0.14 |
| sg13g2_sdfrbp_1 | sf | net4 | net4 net5 | 13.8 | 13.8 | -0.13 |
| sg13g2_dlhq_1 | sf | qint | qint | 5.02 | 5.02 | -0.13 |
| sg13g2_dlhq_1 | sf | qint_b | qint_b | 5.6 | 5.61 | -0.24 |
| sg13g2_dllrq_1 | sf | qint | qint | 4.75 | 4.76 | -0.14 |
| sg13g2_dllrq_1 | sf | qint_b | qint_b | 6.24 | 6.26 | -0.20 |
| sg13g2_dfrbp_1 | fs | net6 | net6 | 4.46 | 4.46 | -0.13 |
| sg13g2_dfrbp_1 | fs | net4 | net4 net5 | 14 | 14 | -0.12 |
| sg13g2_dfrbp_2 | fs | net6 | net6 | 4.46 | 4.46 | -0.13 |
| sg13g2_dfrbp_2 | fs | net4 | net4 net5 | 15.9 | 15.9 | -0.12 |
| sg13g2_dfrbpq_1 | fs | net6 | net6 | 4.46 | 4.46 | -0.13 |
| sg13g2_dfrbpq_1 | fs | net4 | net4 net5 | 11.3 | 11.3 | -0.13 |
| sg13g2_sdfrbp_1 | fs | net6 | net6 | 4.46 | 4.46 | -0.13 |
| sg13g2_sdfrbp_1 | fs | net4 | net4 net5 | 13.7 | 13.7 | -0.13 |
| sg13g2_dlhq_1 | fs | qint | qint | 5 | 5.01 | -0.12 |
| sg13g2_dlhq_1 | fs | qint_b | qint_b | 5.58 | 5.59 | -0.23 |
| sg13g2_dllrq_1 | fs | qint | qint | 4.74 | 4.75 | -0.13 |
| sg13g2_dllrq_1 | fs | qint_b | qint_b | 6.23 | 6.24 | -0.20 |

## Hand model

The bound is 20% for gm and 15% for Cgg, the figures we started from. We keep them because tau_a = C/(gm_n + gm_p) inherits the gm error one for one, and a hand estimate of tau that is off by more than a fifth no longer tells the designer which cell is faster. The model is the square law with body effect, channel-length modulation, mobility degradation and velocity saturation (VDSAT = kappa (VGS - Vt), with Idsat (2 - x) x below it, x = VDS/VDSAT), fitted on one reference device of each type (W 740n nMOS, W 1u pMOS, L 130n) biased at Vgs = Vds = VDD/2. Its gate, linear-region, drain and body sweeps (the body to VDD/2 of reverse bias) are fitted above 2% of the largest current, where a square law can hold. The reference device is simulated on its own, so no cell device is fitted at its own bias, but the forward inverters of sg13g2_dfrbp_1 (XN8, XP8) share its size and lie within 10 mV of its bias at tt.

The velocity-saturation term and the body sweep to VDD/2 were added after the first run of sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt, which gave gm errors up to 33% (XN6) with neither. The model has not changed since, and the corners ss, ff, sf and fs were first run after that change, so they test it on biases it was not shaped on. At tt the other flip-flops add no new test, because their master-latch devices give the figures of sg13g2_dfrbp_1 (the device table below).

| Corner | Type | k' (uA/V^2) | Vt0 (V) | gamma (V^0.5) | lambda (1/V) | theta (1/V) | kappa | Cox (fF/um^2) | Cov (fF/um) | Current fit rms (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nMOS | 71.7 | 0.435 | 0.181 | 2.005 | 0.000 | 0.346 | 4.82 | 0.593 | 8.0 |
| tt | pMOS | 42 | 0.392 | 0.264 | 1.297 | 0.000 | 0.531 | 4.05 | 0.515 | 5.5 |
| ss | nMOS | 33.2 | 0.400 | 0.178 | 3.799 | 0.000 | 0.212 | 3.78 | 0.57 | 7.5 |
| ss | pMOS | 28.5 | 0.375 | 0.250 | 1.664 | 0.000 | 0.487 | 3.4 | 0.493 | 7.0 |
| ff | nMOS | 123 | 0.431 | 0.211 | 0.945 | 0.000 | 0.507 | 5.53 | 0.627 | 6.8 |
| ff | pMOS | 58.8 | 0.374 | 0.285 | 0.953 | 0.000 | 0.562 | 4.53 | 0.542 | 5.1 |
| sf | nMOS | 58.7 | 0.456 | 0.173 | 2.522 | 0.000 | 0.278 | 4.63 | 0.58 | 7.8 |
| sf | pMOS | 45.9 | 0.363 | 0.275 | 1.180 | 0.000 | 0.542 | 4.18 | 0.526 | 5.8 |
| fs | nMOS | 86.5 | 0.411 | 0.193 | 1.540 | 0.000 | 0.418 | 5 | 0.605 | 7.7 |
| fs | pMOS | 37.9 | 0.425 | 0.249 | 1.533 | 0.000 | 0.499 | 3.87 | 0.506 | 5.4 |

The model's equations follow "Semiconductor Devices and Models" (sections "Small Signal Model of MOSFETs in Saturation" and "Mobility Degradation") with the linear region of "CMOS VLSI Design, Lecture 02 (MOS transistor theory)". Its tests work the document's NMOS example ("Example—Small Signal Model") and differ from the document in two places, because the document's printed values do not follow from its own inputs:

| Quantity | Printed | Recomputed from the printed inputs | Cause |
|---|---|---|---|
| Cdb | 1.85 fF | 0.78 fF | junction law with Cdb0 = 1.125 fF, VDB = 0.75 V, psi0 = 0.69 V |
| rds | 22.2 kOhm | 4.50 kOhm | 1/(lambda IDS) with lambda = 2.22 1/V and IDS = 100 uA; 22.2 kOhm belongs to lambda = 0.45 1/V |

## Drain junction

The junction law Cj = Cj0/(1 + V/phi)^m of "Semiconductor Devices and Models" (section "Junction Capacitance") is fitted to PSP's drain junction capacitance cjd of each reference device, swept over seven reverse biases from 0 to VDD. "F5: Models for estimating R, C and L in CMOS processes" (translated title, the slides on depletion capacitance) averages such a junction over a logic swing as K Cj0, and gives K for m = 1/2 (abrupt) and m = 1/3 (graded). We evaluate its K at the fitted m and at both of the document's exponents, with the fitted Cj0 and phi, over 0 to VDD of reverse bias. The measured average is a second simulation: the drain of the reference device, its channel off, is ramped across the same swing in 100 ps, and the charge delivered by the bulk is divided by VDD. That charge also carries PSP's small intrinsic drain-bulk term, which the junction law leaves out, so the law reads slightly low against it. A run fails when K at the fitted m misses the measured average by more than 5%.

| Corner | Type | Cj0 (fF) | phi (V) | m | Fit rms (%) | K at m | K 1/3 | K 1/2 | K Cj0 at m (fF) | Measured average (fF) | Error at m (%) | Error with K 1/3 (%) | Error with K 1/2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nMOS | 0.31 | 0.655 | 0.303 | 0.016 | 0.8348 | 0.8202 | 0.7455 | 0.2591 | 0.2593 | -0.09 | -1.84 | -10.78 |
| tt | pMOS | 0.384 | 0.692 | 0.329 | 0.019 | 0.8284 | 0.8263 | 0.7537 | 0.3182 | 0.3221 | -1.21 | -1.46 | -10.12 |
| ss | nMOS | 0.365 | 0.478 | 0.298 | 0.020 | 0.8148 | 0.7957 | 0.7131 | 0.2973 | 0.2975 | -0.08 | -2.43 | -12.56 |
| ss | pMOS | 0.451 | 0.517 | 0.323 | 0.025 | 0.8102 | 0.8048 | 0.7251 | 0.3654 | 0.3693 | -1.05 | -1.71 | -11.45 |
| ff | nMOS | 0.275 | 0.763 | 0.307 | 0.014 | 0.8388 | 0.8265 | 0.7540 | 0.2303 | 0.2306 | -0.10 | -1.56 | -10.20 |
| ff | pMOS | 0.34 | 0.798 | 0.333 | 0.016 | 0.8316 | 0.8315 | 0.7607 | 0.2827 | 0.2867 | -1.41 | -1.42 | -9.81 |
| sf | nMOS | 0.323 | 0.655 | 0.303 | 0.016 | 0.8348 | 0.8202 | 0.7455 | 0.2695 | 0.2697 | -0.08 | -1.84 | -10.77 |
| sf | pMOS | 0.369 | 0.692 | 0.329 | 0.019 | 0.8284 | 0.8263 | 0.7537 | 0.3055 | 0.3094 | -1.28 | -1.53 | -10.18 |
| fs | nMOS | 0.298 | 0.655 | 0.303 | 0.016 | 0.8348 | 0.8202 | 0.7455 | 0.2487 | 0.249 | -0.09 | -1.84 | -10.78 |
| fs | pMOS | 0.399 | 0.692 | 0.329 | 0.019 | 0.8284 | 0.8263 | 0.7537 | 0.3309 | 0.3348 | -1.14 | -1.39 | -10.05 |

## Master-latch devices

Measured figures are PSP's operating point at the balance-point bias, with Cgg = cgg + cgsol + cgdol, Cgs = cgs + cgsol, Cgd = cgd + cgdol and Cdb the drain junction cjd. Each figure is checked in the same session by a second simulation, which fails the run when it disagrees: gm and gds against central differences of Id (within 2%), Cgg, Cgs and Cgd against the AC gate current with AC on the gate, source or drain, and the drain junction against the AC drain current with AC on the bulk, which also carries PSP's small intrinsic drain-bulk term (within 5%).

| Cell | Corner | Device | Region | Vgs (V) | Vds (V) | Vsb (V) | gm (uA/V) | gm by difference | gds (uA/V) | Cgs (fF) | Cgd (fF) | Cgg (fF) | Cgg by AC | Cdb (fF) | gm hand | gm error (%) | Cgg hand | Cgg error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | XN5 | saturation | 0.698 | 0.095 | 0.502 | 47.8 | 47.7 | 29.1 | 0.423 | 0.327 | 0.758 | 0.758 | 0.151 | 61 | 27.7 | 0.673 | -11.2 |
| sg13g2_dfrbp_1 | tt | XN6 | saturation | 0.588 | 0.492 | 0.009 | 61.5 | 61.4 | 3.86 | 0.394 | 0.262 | 0.674 | 0.674 | 0.155 | 70 | 13.9 | 0.673 | -0.1 |
| sg13g2_dfrbp_1 | tt | XN7 | linear | 1.200 | 0.009 | 0.000 | 7.1 | 7.1 | 559 | 0.424 | 0.422 | 0.848 | 0.848 | 0.183 | 6.43 | -9.5 | 0.761 | -10.3 |
| sg13g2_dfrbp_1 | tt | XN8 | saturation | 0.597 | 0.597 | 0.000 | 131 | 131 | 7.46 | 0.701 | 0.453 | 1.18 | 1.18 | 0.255 | 146 | 11.2 | 1.19 | 0.1 |
| sg13g2_dfrbp_1 | tt | XP5 | saturation | 0.603 | 0.478 | -0.000 | 44.6 | 44.7 | 2.65 | 0.354 | 0.199 | 0.575 | 0.577 | 0.148 | 46.4 | 3.9 | 0.58 | 0.9 |
| sg13g2_dfrbp_1 | tt | XP6 | linear | 0.722 | 0.125 | 0.478 | 33.2 | 33.3 | 19.1 | 0.363 | 0.252 | 0.629 | 0.631 | 0.143 | 37.1 | 11.5 | 0.654 | 4.1 |
| sg13g2_dfrbp_1 | tt | XP8 | saturation | 0.603 | 0.603 | -0.000 | 119 | 120 | 7.1 | 0.858 | 0.47 | 1.38 | 1.39 | 0.313 | 121 | 1.6 | 1.38 | -0.1 |
| sg13g2_dfrbp_2 | tt | XN5 | saturation | 0.698 | 0.095 | 0.502 | 47.8 | 47.7 | 29.1 | 0.423 | 0.327 | 0.758 | 0.758 | 0.151 | 61 | 27.7 | 0.673 | -11.2 |
| sg13g2_dfrbp_2 | tt | XN6 | saturation | 0.588 | 0.492 | 0.009 | 61.5 | 61.4 | 3.86 | 0.394 | 0.262 | 0.674 | 0.674 | 0.155 | 70 | 13.9 | 0.673 | -0.1 |
| sg13g2_dfrbp_2 | tt | XN7 | linear | 1.200 | 0.009 | 0.000 | 7.1 | 7.1 | 559 | 0.424 | 0.422 | 0.848 | 0.848 | 0.183 | 6.43 | -9.5 | 0.761 | -10.3 |
| sg13g2_dfrbp_2 | tt | XN8 | saturation | 0.597 | 0.597 | 0.000 | 131 | 131 | 7.46 | 0.701 | 0.453 | 1.18 | 1.18 | 0.255 | 146 | 11.2 | 1.19 | 0.1 |
| sg13g2_dfrbp_2 | tt | XP5 | saturation | 0.603 | 0.478 | -0.000 | 44.6 | 44.7 | 2.65 | 0.354 | 0.199 | 0.575 | 0.577 | 0.148 | 46.4 | 3.9 | 0.58 | 0.9 |
| sg13g2_dfrbp_2 | tt | XP6 | linear | 0.722 | 0.125 | 0.478 | 33.2 | 33.3 | 19.1 | 0.363 | 0.252 | 0.629 | 0.631 | 0.143 | 37.1 | 11.5 | 0.654 | 4.1 |
| sg13g2_dfrbp_2 | tt | XP8 | saturation | 0.603 | 0.603 | -0.000 | 119 | 120 | 7.1 | 0.858 | 0.47 | 1.38 | 1.39 | 0.313 | 121 | 1.6 | 1.38 | -0.1 |
| sg13g2_dfrbpq_1 | tt | XN5 | saturation | 0.698 | 0.095 | 0.502 | 47.8 | 47.7 | 29.1 | 0.423 | 0.327 | 0.758 | 0.758 | 0.151 | 61 | 27.7 | 0.673 | -11.2 |
| sg13g2_dfrbpq_1 | tt | XN6 | saturation | 0.588 | 0.492 | 0.009 | 61.5 | 61.4 | 3.86 | 0.394 | 0.262 | 0.674 | 0.674 | 0.155 | 70 | 13.9 | 0.673 | -0.1 |
| sg13g2_dfrbpq_1 | tt | XN7 | linear | 1.200 | 0.009 | 0.000 | 7.1 | 7.1 | 559 | 0.424 | 0.422 | 0.848 | 0.848 | 0.183 | 6.43 | -9.5 | 0.761 | -10.3 |
| sg13g2_dfrbpq_1 | tt | XN8 | saturation | 0.597 | 0.597 | 0.000 | 131 | 131 | 7.46 | 0.701 | 0.453 | 1.18 | 1.18 | 0.255 | 146 | 11.2 | 1.19 | 0.1 |
| sg13g2_dfrbpq_1 | tt | XP5 | saturation | 0.603 | 0.478 | -0.000 | 44.6 | 44.7 | 2.65 | 0.354 | 0.199 | 0.575 | 0.577 | 0.148 | 46.4 | 3.9 | 0.58 | 0.9 |
| sg13g2_dfrbpq_1 | tt | XP6 | linear | 0.722 | 0.125 | 0.478 | 33.2 | 33.3 | 19.1 | 0.363 | 0.252 | 0.629 | 0.631 | 0.143 | 37.1 | 11.5 | 0.654 | 4.1 |
| sg13g2_dfrbpq_1 | tt | XP8 | saturation | 0.603 | 0.603 | -0.000 | 119 | 120 | 7.1 | 0.858 | 0.47 | 1.38 | 1.39 | 0.313 | 121 | 1.6 | 1.38 | -0.1 |
| sg13g2_sdfrbp_1 | tt | XN11 | saturation | 0.698 | 0.095 | 0.502 | 47.8 | 47.7 | 29.1 | 0.423 | 0.327 | 0.758 | 0.758 | 0.151 | 61 | 27.7 | 0.673 | -11.2 |
| sg13g2_sdfrbp_1 | tt | XN12 | saturation | 0.588 | 0.492 | 0.009 | 61.5 | 61.4 | 3.86 | 0.394 | 0.262 | 0.674 | 0.674 | 0.155 | 70 | 13.9 | 0.673 | -0.1 |
| sg13g2_sdfrbp_1 | tt | XN13 | linear | 1.200 | 0.009 | 0.000 | 7.1 | 7.1 | 559 | 0.424 | 0.422 | 0.848 | 0.848 | 0.183 | 6.43 | -9.5 | 0.761 | -10.3 |
| sg13g2_sdfrbp_1 | tt | XN14 | saturation | 0.597 | 0.597 | 0.000 | 131 | 131 | 7.46 | 0.701 | 0.453 | 1.18 | 1.18 | 0.255 | 146 | 11.2 | 1.19 | 0.1 |
| sg13g2_sdfrbp_1 | tt | XP11 | saturation | 0.603 | 0.478 | -0.000 | 44.6 | 44.7 | 2.65 | 0.354 | 0.199 | 0.575 | 0.577 | 0.148 | 46.4 | 3.9 | 0.58 | 0.9 |
| sg13g2_sdfrbp_1 | tt | XP12 | linear | 0.722 | 0.125 | 0.478 | 33.2 | 33.3 | 19.1 | 0.363 | 0.252 | 0.629 | 0.631 | 0.143 | 37.1 | 11.5 | 0.654 | 4.1 |
| sg13g2_sdfrbp_1 | tt | XP14 | saturation | 0.603 | 0.603 | -0.000 | 119 | 120 | 7.1 | 0.858 | 0.47 | 1.38 | 1.39 | 0.313 | 121 | 1.6 | 1.38 | -0.1 |
| sg13g2_dlhq_1 | tt | XN5 | saturation | 0.707 | 0.107 | 0.493 | 53.9 | 53.9 | 28.2 | 0.428 | 0.323 | 0.759 | 0.759 | 0.151 | 65 | 20.5 | 0.673 | -11.3 |
| sg13g2_dlhq_1 | tt | XN6 | saturation | 0.600 | 0.493 | 0.000 | 68.1 | 67.9 | 4.31 | 0.399 | 0.262 | 0.679 | 0.679 | 0.155 | 75.9 | 11.6 | 0.673 | -0.9 |
| sg13g2_dlhq_1 | tt | XN7 | saturation | 0.600 | 0.600 | 0.000 | 133 | 133 | 7.58 | 0.703 | 0.453 | 1.19 | 1.19 | 0.255 | 148 | 11.0 | 1.19 | 0.0 |
| sg13g2_dlhq_1 | tt | XP5 | saturation | 0.600 | 0.479 | -0.000 | 44 | 44 | 2.6 | 0.353 | 0.199 | 0.574 | 0.577 | 0.148 | 45.8 | 4.3 | 0.58 | 1.1 |
| sg13g2_dlhq_1 | tt | XP6 | linear | 0.721 | 0.121 | 0.479 | 32.4 | 32.5 | 19.6 | 0.362 | 0.254 | 0.629 | 0.631 | 0.143 | 35.9 | 10.6 | 0.654 | 4.0 |
| sg13g2_dlhq_1 | tt | XP7 | saturation | 0.600 | 0.600 | -0.000 | 132 | 133 | 7.91 | 0.962 | 0.527 | 1.55 | 1.55 | 0.348 | 134 | 1.3 | 1.55 | -0.2 |
| sg13g2_dllrq_1 | tt | XN5 | saturation | 0.707 | 0.107 | 0.493 | 53.9 | 53.8 | 28.2 | 0.428 | 0.323 | 0.759 | 0.759 | 0.151 | 65 | 20.5 | 0.673 | -11.3 |
| sg13g2_dllrq_1 | tt | XN6 | saturation | 0.599 | 0.493 | 0.000 | 68 | 67.9 | 4.31 | 0.399 | 0.262 | 0.679 | 0.679 | 0.155 | 75.9 | 11.6 | 0.673 | -0.9 |
| sg13g2_dllrq_1 | tt | XN7 | saturation | 0.589 | 0.589 | 0.011 | 121 | 121 | 7 | 0.695 | 0.453 | 1.18 | 1.18 | 0.255 | 136 | 12.2 | 1.19 | 0.6 |
| sg13g2_dllrq_1 | tt | XN8 | linear | 1.200 | 0.011 | 0.000 | 14.2 | 14.2 | 1.02e+03 | 0.742 | 0.739 | 1.48 | 1.48 | 0.309 | 12.9 | -9.1 | 1.34 | -9.7 |
| sg13g2_dllrq_1 | tt | XP5 | saturation | 0.601 | 0.479 | -0.000 | 44 | 44 | 2.6 | 0.353 | 0.199 | 0.574 | 0.577 | 0.148 | 45.8 | 4.2 | 0.58 | 1.1 |
| sg13g2_dllrq_1 | tt | XP6 | linear | 0.721 | 0.121 | 0.479 | 32.5 | 32.5 | 19.6 | 0.362 | 0.254 | 0.629 | 0.631 | 0.143 | 35.9 | 10.6 | 0.654 | 4.0 |
| sg13g2_dllrq_1 | tt | XP7 | saturation | 0.601 | 0.601 | -0.000 | 118 | 118 | 6.98 | 0.857 | 0.47 | 1.38 | 1.38 | 0.313 | 120 | 1.7 | 1.38 | -0.0 |
| sg13g2_dfrbp_1 | ss | XN5 | saturation | 0.632 | 0.090 | 0.448 | 26 | 26 | 12.3 | 0.376 | 0.292 | 0.68 | 0.68 | 0.173 | 27.9 | 7.4 | 0.617 | -9.3 |
| sg13g2_dfrbp_1 | ss | XN6 | saturation | 0.532 | 0.441 | 0.006 | 30.2 | 30.2 | 2.2 | 0.343 | 0.251 | 0.616 | 0.616 | 0.178 | 37.5 | 24.2 | 0.617 | 0.2 |
| sg13g2_dfrbp_1 | ss | XN7 | linear | 1.080 | 0.006 | 0.000 | 4.08 | 4.08 | 355 | 0.402 | 0.4 | 0.805 | 0.805 | 0.215 | 3.3 | -18.9 | 0.686 | -14.8 |
| sg13g2_dfrbp_1 | ss | XN8 | saturation | 0.538 | 0.538 | 0.000 | 67.9 | 67.7 | 4.72 | 0.612 | 0.436 | 1.09 | 1.09 | 0.292 | 79.2 | 16.7 | 1.09 | 0.1 |
| sg13g2_dfrbp_1 | ss | XP5 | saturation | 0.542 | 0.433 | -0.000 | 22.9 | 22.9 | 1.26 | 0.315 | 0.191 | 0.53 | 0.532 | 0.168 | 26.4 | 15.6 | 0.538 | 1.5 |
| sg13g2_dfrbp_1 | ss | XP6 | saturation | 0.647 | 0.109 | 0.433 | 18.3 | 18.3 | 9.08 | 0.326 | 0.232 | 0.574 | 0.577 | 0.163 | 24 | 31.3 | 0.538 | -6.3 |
| sg13g2_dfrbp_1 | ss | XP8 | saturation | 0.542 | 0.542 | -0.000 | 63.4 | 63.5 | 3.53 | 0.772 | 0.452 | 1.28 | 1.28 | 0.358 | 69.5 | 9.6 | 1.28 | -0.1 |
| sg13g2_dfrbp_2 | ss | XN5 | saturation | 0.632 | 0.090 | 0.448 | 26 | 26 | 12.3 | 0.376 | 0.292 | 0.68 | 0.68 | 0.173 | 27.9 | 7.4 | 0.617 | -9.3 |
| sg13g2_dfrbp_2 | ss | XN6 | saturation | 0.532 | 0.441 | 0.006 | 30.2 | 30.2 | 2.2 | 0.343 | 0.251 | 0.616 | 0.616 | 0.178 | 37.5 | 24.2 | 0.617 | 0.2 |
| sg13g2_dfrbp_2 | ss | XN7 | linear | 1.080 | 0.006 | 0.000 | 4.08 | 4.08 | 355 | 0.402 | 0.4 | 0.805 | 0.805 | 0.215 | 3.3 | -18.9 | 0.686 | -14.8 |
| sg13g2_dfrbp_2 | ss | XN8 | saturation | 0.538 | 0.538 | 0.000 | 67.9 | 67.7 | 4.72 | 0.612 | 0.436 | 1.09 | 1.09 | 0.292 | 79.2 | 16.7 | 1.09 | 0.1 |
| sg13g2_dfrbp_2 | ss | XP5 | saturation | 0.542 | 0.433 | -0.000 | 22.9 | 22.9 | 1.26 | 0.315 | 0.191 | 0.53 | 0.532 | 0.168 | 26.4 | 15.6 | 0.538 | 1.5 |
| sg13g2_dfrbp_2 | ss | XP6 | saturation | 0.647 | 0.109 | 0.433 | 18.3 | 18.3 | 9.08 | 0.326 | 0.232 | 0.574 | 0.577 | 0.163 | 24 | 31.3 | 0.538 | -6.3 |
| sg13g2_dfrbp_2 | ss | XP8 | saturation | 0.542 | 0.542 | -0.000 | 63.4 | 63.5 | 3.53 | 0.772 | 0.452 | 1.28 | 1.28 | 0.358 | 69.5 | 9.6 | 1.28 | -0.1 |
| sg13g2_dfrbpq_1 | ss | XN5 | saturation | 0.632 | 0.090 | 0.448 | 26 | 26 | 12.3 | 0.376 | 0.292 | 0.68 | 0.68 | 0.173 | 27.9 | 7.4 | 0.617 | -9.3 |
| sg13g2_dfrbpq_1 | ss | XN6 | saturation | 0.532 | 0.441 | 0.006 | 30.2 | 30.2 | 2.2 | 0.343 | 0.251 | 0.616 | 0.616 | 0.178 | 37.5 | 24.2 | 0.617 | 0.2 |
| sg13g2_dfrbpq_1 | ss | XN7 | linear | 1.080 | 0.006 | 0.000 | 4.08 | 4.08 | 355 | 0.402 | 0.4 | 0.805 | 0.805 | 0.215 | 3.3 | -18.9 | 0.686 | -14.8 |
| sg13g2_dfrbpq_1 | ss | XN8 | saturation | 0.538 | 0.538 | 0.000 | 67.9 | 67.7 | 4.72 | 0.612 | 0.436 | 1.09 | 1.09 | 0.292 | 79.2 | 16.7 | 1.09 | 0.1 |
| sg13g2_dfrbpq_1 | ss | XP5 | saturation | 0.542 | 0.433 | -0.000 | 22.9 | 22.9 | 1.26 | 0.315 | 0.191 | 0.53 | 0.532 | 0.168 | 26.4 | 15.6 | 0.538 | 1.5 |
| sg13g2_dfrbpq_1 | ss | XP6 | saturation | 0.647 | 0.109 | 0.433 | 18.3 | 18.3 | 9.08 | 0.326 | 0.232 | 0.574 | 0.577 | 0.163 | 24 | 31.3 | 0.538 | -6.3 |
| sg13g2_dfrbpq_1 | ss | XP8 | saturation | 0.542 | 0.542 | -0.000 | 63.4 | 63.5 | 3.53 | 0.772 | 0.452 | 1.28 | 1.28 | 0.358 | 69.5 | 9.6 | 1.28 | -0.1 |
| sg13g2_sdfrbp_1 | ss | XN11 | saturation | 0.632 | 0.090 | 0.448 | 26 | 26 | 12.3 | 0.376 | 0.292 | 0.68 | 0.68 | 0.173 | 27.9 | 7.4 | 0.617 | -9.3 |
| sg13g2_sdfrbp_1 | ss | XN12 | saturation | 0.532 | 0.441 | 0.006 | 30.2 | 30.2 | 2.2 | 0.343 | 0.251 | 0.616 | 0.616 | 0.178 | 37.5 | 24.2 | 0.617 | 0.2 |
| sg13g2_sdfrbp_1 | ss | XN13 | linear | 1.080 | 0.006 | 0.000 | 4.08 | 4.08 | 355 | 0.402 | 0.4 | 0.805 | 0.805 | 0.215 | 3.3 | -18.9 | 0.686 | -14.8 |
| sg13g2_sdfrbp_1 | ss | XN14 | saturation | 0.538 | 0.538 | 0.000 | 67.9 | 67.7 | 4.72 | 0.612 | 0.436 | 1.09 | 1.09 | 0.292 | 79.2 | 16.7 | 1.09 | 0.1 |
| sg13g2_sdfrbp_1 | ss | XP11 | saturation | 0.542 | 0.433 | -0.000 | 22.9 | 22.9 | 1.26 | 0.315 | 0.191 | 0.53 | 0.532 | 0.168 | 26.4 | 15.6 | 0.538 | 1.5 |
| sg13g2_sdfrbp_1 | ss | XP12 | saturation | 0.647 | 0.109 | 0.433 | 18.3 | 18.3 | 9.08 | 0.326 | 0.232 | 0.574 | 0.577 | 0.163 | 24 | 31.3 | 0.538 | -6.3 |
| sg13g2_sdfrbp_1 | ss | XP14 | saturation | 0.542 | 0.542 | -0.000 | 63.4 | 63.5 | 3.53 | 0.772 | 0.452 | 1.28 | 1.28 | 0.358 | 69.5 | 9.6 | 1.28 | -0.1 |
| sg13g2_dlhq_1 | ss | XN5 | saturation | 0.639 | 0.099 | 0.441 | 28.9 | 28.8 | 12 | 0.38 | 0.29 | 0.682 | 0.682 | 0.173 | 29.7 | 2.9 | 0.617 | -9.5 |
| sg13g2_dlhq_1 | ss | XN6 | saturation | 0.541 | 0.441 | 0.000 | 33.2 | 33.1 | 2.42 | 0.348 | 0.251 | 0.621 | 0.621 | 0.178 | 40.3 | 21.5 | 0.617 | -0.6 |
| sg13g2_dlhq_1 | ss | XN7 | saturation | 0.541 | 0.541 | 0.000 | 69.5 | 69.4 | 4.82 | 0.615 | 0.436 | 1.09 | 1.09 | 0.291 | 81 | 16.5 | 1.09 | -0.0 |
| sg13g2_dlhq_1 | ss | XP5 | saturation | 0.539 | 0.434 | -0.000 | 22.4 | 22.5 | 1.23 | 0.314 | 0.19 | 0.529 | 0.531 | 0.168 | 26 | 16.2 | 0.538 | 1.7 |
| sg13g2_dlhq_1 | ss | XP6 | linear | 0.646 | 0.105 | 0.434 | 17.7 | 17.8 | 9.35 | 0.326 | 0.234 | 0.575 | 0.577 | 0.163 | 23.4 | 31.8 | 0.6 | 4.4 |
| sg13g2_dlhq_1 | ss | XP7 | saturation | 0.539 | 0.539 | -0.000 | 70 | 70.1 | 3.91 | 0.864 | 0.506 | 1.44 | 1.44 | 0.398 | 76.5 | 9.2 | 1.43 | -0.1 |
| sg13g2_dllrq_1 | ss | XN5 | saturation | 0.638 | 0.098 | 0.442 | 28.7 | 28.6 | 12.1 | 0.379 | 0.29 | 0.682 | 0.682 | 0.173 | 29.6 | 3.2 | 0.617 | -9.5 |
| sg13g2_dllrq_1 | ss | XN6 | saturation | 0.540 | 0.442 | 0.000 | 33 | 32.9 | 2.4 | 0.348 | 0.251 | 0.62 | 0.62 | 0.178 | 40.1 | 21.7 | 0.617 | -0.6 |
| sg13g2_dllrq_1 | ss | XN7 | saturation | 0.532 | 0.532 | 0.008 | 63.8 | 63.6 | 4.48 | 0.606 | 0.436 | 1.08 | 1.08 | 0.291 | 75 | 17.5 | 1.09 | 0.7 |
| sg13g2_dllrq_1 | ss | XN8 | linear | 1.080 | 0.008 | 0.000 | 8.89 | 8.89 | 658 | 0.704 | 0.701 | 1.41 | 1.41 | 0.363 | 7.1 | -20.1 | 1.21 | -14.3 |
| sg13g2_dllrq_1 | ss | XP5 | saturation | 0.540 | 0.434 | -0.000 | 22.5 | 22.6 | 1.24 | 0.315 | 0.19 | 0.529 | 0.532 | 0.168 | 26.1 | 16.0 | 0.538 | 1.6 |
| sg13g2_dllrq_1 | ss | XP6 | linear | 0.646 | 0.106 | 0.434 | 17.9 | 17.9 | 9.29 | 0.326 | 0.233 | 0.575 | 0.577 | 0.163 | 23.6 | 32.2 | 0.6 | 4.4 |
| sg13g2_dllrq_1 | ss | XP7 | saturation | 0.540 | 0.540 | -0.000 | 62.5 | 62.6 | 3.47 | 0.771 | 0.452 | 1.28 | 1.28 | 0.358 | 68.6 | 9.8 | 1.28 | 0.0 |
| sg13g2_dfrbp_1 | ff | XN5 | linear | 0.772 | 0.110 | 0.548 | 80.3 | 80.3 | 69.6 | 0.46 | 0.365 | 0.83 | 0.83 | 0.135 | 94.9 | 18.2 | 0.829 | -0.1 |
| sg13g2_dfrbp_1 | ff | XN6 | saturation | 0.640 | 0.530 | 0.018 | 118 | 118 | 7.2 | 0.442 | 0.275 | 0.732 | 0.732 | 0.138 | 123 | 4.3 | 0.728 | -0.6 |
| sg13g2_dfrbp_1 | ff | XN7 | linear | 1.320 | 0.018 | 0.000 | 12 | 12 | 723 | 0.445 | 0.441 | 0.888 | 0.888 | 0.161 | 14.2 | 17.8 | 0.829 | -6.7 |
| sg13g2_dfrbp_1 | ff | XN8 | saturation | 0.658 | 0.658 | 0.000 | 249 | 249 | 12.6 | 0.784 | 0.473 | 1.28 | 1.28 | 0.227 | 257 | 3.0 | 1.28 | 0.1 |
| sg13g2_dfrbp_1 | ff | XP5 | saturation | 0.662 | 0.513 | -0.000 | 85.8 | 85.9 | 5.67 | 0.388 | 0.21 | 0.618 | 0.621 | 0.132 | 81.5 | -5.1 | 0.62 | 0.3 |
| sg13g2_dfrbp_1 | ff | XP6 | linear | 0.807 | 0.150 | 0.513 | 58.5 | 58.5 | 44.5 | 0.392 | 0.276 | 0.679 | 0.681 | 0.128 | 57.8 | -1.1 | 0.702 | 3.5 |
| sg13g2_dfrbp_1 | ff | XP8 | saturation | 0.662 | 0.662 | -0.000 | 220 | 220 | 14 | 0.933 | 0.491 | 1.48 | 1.48 | 0.278 | 213 | -3.5 | 1.48 | -0.0 |
| sg13g2_dfrbp_2 | ff | XN5 | linear | 0.772 | 0.110 | 0.548 | 80.3 | 80.3 | 69.6 | 0.46 | 0.365 | 0.83 | 0.83 | 0.135 | 94.9 | 18.2 | 0.829 | -0.1 |
| sg13g2_dfrbp_2 | ff | XN6 | saturation | 0.640 | 0.530 | 0.018 | 118 | 118 | 7.2 | 0.442 | 0.275 | 0.732 | 0.732 | 0.138 | 123 | 4.3 | 0.728 | -0.6 |
| sg13g2_dfrbp_2 | ff | XN7 | linear | 1.320 | 0.018 | 0.000 | 12 | 12 | 723 | 0.445 | 0.441 | 0.888 | 0.888 | 0.161 | 14.2 | 17.8 | 0.829 | -6.7 |
| sg13g2_dfrbp_2 | ff | XN8 | saturation | 0.658 | 0.658 | 0.000 | 249 | 249 | 12.6 | 0.784 | 0.473 | 1.28 | 1.28 | 0.227 | 257 | 3.0 | 1.28 | 0.1 |
| sg13g2_dfrbp_2 | ff | XP5 | saturation | 0.662 | 0.513 | -0.000 | 85.8 | 85.9 | 5.67 | 0.388 | 0.21 | 0.618 | 0.621 | 0.132 | 81.5 | -5.1 | 0.62 | 0.3 |
| sg13g2_dfrbp_2 | ff | XP6 | linear | 0.807 | 0.150 | 0.513 | 58.5 | 58.5 | 44.5 | 0.392 | 0.276 | 0.679 | 0.681 | 0.128 | 57.8 | -1.1 | 0.702 | 3.5 |
| sg13g2_dfrbp_2 | ff | XP8 | saturation | 0.662 | 0.662 | -0.000 | 220 | 220 | 14 | 0.933 | 0.491 | 1.48 | 1.48 | 0.278 | 213 | -3.5 | 1.48 | -0.0 |
| sg13g2_dfrbpq_1 | ff | XN5 | linear | 0.772 | 0.110 | 0.548 | 80.3 | 80.3 | 69.6 | 0.46 | 0.365 | 0.83 | 0.83 | 0.135 | 94.9 | 18.2 | 0.829 | -0.1 |
| sg13g2_dfrbpq_1 | ff | XN6 | saturation | 0.640 | 0.530 | 0.018 | 118 | 118 | 7.2 | 0.442 | 0.275 | 0.732 | 0.732 | 0.138 | 123 | 4.3 | 0.728 | -0.6 |
| sg13g2_dfrbpq_1 | ff | XN7 | linear | 1.320 | 0.018 | 0.000 | 12 | 12 | 723 | 0.445 | 0.441 | 0.888 | 0.888 | 0.161 | 14.2 | 17.8 | 0.829 | -6.7 |
| sg13g2_dfrbpq_1 | ff | XN8 | saturation | 0.658 | 0.658 | 0.000 | 249 | 249 | 12.6 | 0.784 | 0.473 | 1.28 | 1.28 | 0.227 | 257 | 3.0 | 1.28 | 0.1 |
| sg13g2_dfrbpq_1 | ff | XP5 | saturation | 0.662 | 0.513 | -0.000 | 85.8 | 85.9 | 5.67 | 0.388 | 0.21 | 0.618 | 0.621 | 0.132 | 81.5 | -5.1 | 0.62 | 0.3 |
| sg13g2_dfrbpq_1 | ff | XP6 | linear | 0.807 | 0.150 | 0.513 | 58.5 | 58.5 | 44.5 | 0.392 | 0.276 | 0.679 | 0.681 | 0.128 | 57.8 | -1.1 | 0.702 | 3.5 |
| sg13g2_dfrbpq_1 | ff | XP8 | saturation | 0.662 | 0.662 | -0.000 | 220 | 220 | 14 | 0.933 | 0.491 | 1.48 | 1.48 | 0.278 | 213 | -3.5 | 1.48 | -0.0 |
| sg13g2_sdfrbp_1 | ff | XN11 | linear | 0.772 | 0.110 | 0.548 | 80.3 | 80.3 | 69.6 | 0.46 | 0.365 | 0.83 | 0.83 | 0.135 | 94.9 | 18.2 | 0.829 | -0.1 |
| sg13g2_sdfrbp_1 | ff | XN12 | saturation | 0.640 | 0.530 | 0.018 | 118 | 118 | 7.2 | 0.442 | 0.275 | 0.732 | 0.732 | 0.138 | 123 | 4.3 | 0.728 | -0.6 |
| sg13g2_sdfrbp_1 | ff | XN13 | linear | 1.320 | 0.018 | 0.000 | 12 | 12 | 723 | 0.445 | 0.441 | 0.888 | 0.888 | 0.161 | 14.2 | 17.8 | 0.829 | -6.7 |
| sg13g2_sdfrbp_1 | ff | XN14 | saturation | 0.658 | 0.658 | 0.000 | 249 | 249 | 12.6 | 0.784 | 0.473 | 1.28 | 1.28 | 0.227 | 257 | 3.0 | 1.28 | 0.1 |
| sg13g2_sdfrbp_1 | ff | XP11 | saturation | 0.662 | 0.513 | -0.000 | 85.8 | 85.9 | 5.67 | 0.388 | 0.21 | 0.618 | 0.621 | 0.132 | 81.5 | -5.1 | 0.62 | 0.3 |
| sg13g2_sdfrbp_1 | ff | XP12 | linear | 0.807 | 0.150 | 0.513 | 58.5 | 58.5 | 44.5 | 0.392 | 0.276 | 0.679 | 0.681 | 0.128 | 57.8 | -1.1 | 0.702 | 3.5 |
| sg13g2_sdfrbp_1 | ff | XP14 | saturation | 0.662 | 0.662 | -0.000 | 220 | 220 | 14 | 0.933 | 0.491 | 1.48 | 1.48 | 0.278 | 213 | -3.5 | 1.48 | -0.0 |
| sg13g2_dlhq_1 | ff | XN5 | linear | 0.788 | 0.128 | 0.532 | 93.9 | 93.9 | 67.6 | 0.465 | 0.36 | 0.829 | 0.829 | 0.134 | 112 | 19.3 | 0.829 | -0.1 |
| sg13g2_dlhq_1 | ff | XN6 | saturation | 0.660 | 0.532 | 0.000 | 133 | 133 | 8.4 | 0.448 | 0.276 | 0.738 | 0.738 | 0.138 | 136 | 2.0 | 0.728 | -1.4 |
| sg13g2_dlhq_1 | ff | XN7 | saturation | 0.660 | 0.660 | 0.000 | 252 | 252 | 12.8 | 0.784 | 0.473 | 1.28 | 1.28 | 0.227 | 259 | 2.9 | 1.28 | 0.0 |
| sg13g2_dlhq_1 | ff | XP5 | saturation | 0.660 | 0.513 | -0.000 | 85.2 | 85.3 | 5.6 | 0.388 | 0.209 | 0.618 | 0.62 | 0.132 | 81 | -4.9 | 0.62 | 0.3 |
| sg13g2_dlhq_1 | ff | XP6 | linear | 0.807 | 0.147 | 0.513 | 57.6 | 57.6 | 45.1 | 0.391 | 0.277 | 0.679 | 0.682 | 0.128 | 56.8 | -1.5 | 0.702 | 3.4 |
| sg13g2_dlhq_1 | ff | XP7 | saturation | 0.660 | 0.660 | -0.000 | 245 | 245 | 15.7 | 1.05 | 0.55 | 1.66 | 1.66 | 0.309 | 236 | -3.6 | 1.65 | -0.1 |
| sg13g2_dllrq_1 | ff | XN5 | linear | 0.789 | 0.131 | 0.531 | 95.9 | 95.8 | 66.1 | 0.466 | 0.358 | 0.829 | 0.829 | 0.134 | 115 | 20.1 | 0.829 | -0.0 |
| sg13g2_dllrq_1 | ff | XN6 | saturation | 0.662 | 0.531 | 0.000 | 135 | 135 | 8.54 | 0.448 | 0.277 | 0.739 | 0.739 | 0.138 | 137 | 1.8 | 0.728 | -1.5 |
| sg13g2_dllrq_1 | ff | XN7 | saturation | 0.642 | 0.642 | 0.019 | 225 | 225 | 11.4 | 0.778 | 0.472 | 1.28 | 1.28 | 0.227 | 235 | 4.4 | 1.28 | 0.6 |
| sg13g2_dllrq_1 | ff | XN8 | linear | 1.320 | 0.019 | 0.000 | 22.6 | 22.7 | 1.29e+03 | 0.779 | 0.772 | 1.55 | 1.55 | 0.272 | 27.3 | 20.3 | 1.46 | -6.1 |
| sg13g2_dllrq_1 | ff | XP5 | saturation | 0.658 | 0.514 | -0.000 | 84.4 | 84.4 | 5.52 | 0.387 | 0.209 | 0.618 | 0.62 | 0.132 | 80.4 | -4.7 | 0.62 | 0.4 |
| sg13g2_dllrq_1 | ff | XP6 | linear | 0.806 | 0.144 | 0.514 | 56.6 | 56.6 | 45.8 | 0.39 | 0.278 | 0.68 | 0.682 | 0.128 | 55.4 | -2.0 | 0.702 | 3.3 |
| sg13g2_dllrq_1 | ff | XP7 | saturation | 0.658 | 0.658 | -0.000 | 216 | 217 | 13.7 | 0.932 | 0.491 | 1.48 | 1.48 | 0.278 | 209 | -3.4 | 1.48 | 0.0 |
| sg13g2_dfrbp_1 | sf | XN5 | saturation | 0.709 | 0.138 | 0.491 | 54.1 | 54 | 13.4 | 0.422 | 0.295 | 0.727 | 0.727 | 0.156 | 54.6 | 0.9 | 0.656 | -9.8 |
| sg13g2_dfrbp_1 | sf | XN6 | saturation | 0.620 | 0.481 | 0.010 | 61.4 | 61.3 | 3.81 | 0.392 | 0.259 | 0.669 | 0.669 | 0.162 | 68.5 | 11.5 | 0.656 | -1.9 |
| sg13g2_dfrbp_1 | sf | XN7 | linear | 1.200 | 0.010 | 0.000 | 7.6 | 7.6 | 538 | 0.417 | 0.415 | 0.835 | 0.835 | 0.19 | 6.74 | -11.3 | 0.74 | -11.3 |
| sg13g2_dfrbp_1 | sf | XN8 | saturation | 0.629 | 0.629 | 0.000 | 135 | 135 | 7.27 | 0.698 | 0.448 | 1.17 | 1.17 | 0.263 | 150 | 10.7 | 1.16 | -1.5 |
| sg13g2_dfrbp_1 | sf | XP5 | saturation | 0.571 | 0.479 | -0.000 | 46.5 | 46.6 | 2.75 | 0.358 | 0.201 | 0.582 | 0.584 | 0.142 | 48.3 | 3.8 | 0.594 | 2.0 |
| sg13g2_dfrbp_1 | sf | XP6 | linear | 0.721 | 0.092 | 0.479 | 28.9 | 28.9 | 35.7 | 0.361 | 0.281 | 0.654 | 0.656 | 0.139 | 27.8 | -3.9 | 0.67 | 2.5 |
| sg13g2_dfrbp_1 | sf | XP8 | saturation | 0.571 | 0.571 | -0.000 | 121 | 121 | 7.3 | 0.869 | 0.477 | 1.4 | 1.4 | 0.303 | 123 | 1.5 | 1.41 | 0.8 |
| sg13g2_dfrbp_2 | sf | XN5 | saturation | 0.709 | 0.138 | 0.491 | 54.1 | 54 | 13.4 | 0.422 | 0.295 | 0.727 | 0.727 | 0.156 | 54.6 | 0.9 | 0.656 | -9.8 |
| sg13g2_dfrbp_2 | sf | XN6 | saturation | 0.620 | 0.481 | 0.010 | 61.4 | 61.3 | 3.81 | 0.392 | 0.259 | 0.669 | 0.669 | 0.162 | 68.5 | 11.5 | 0.656 | -1.9 |
| sg13g2_dfrbp_2 | sf | XN7 | linear | 1.200 | 0.010 | 0.000 | 7.6 | 7.6 | 538 | 0.417 | 0.415 | 0.835 | 0.835 | 0.19 | 6.74 | -11.3 | 0.74 | -11.3 |
| sg13g2_dfrbp_2 | sf | XN8 | saturation | 0.629 | 0.629 | 0.000 | 135 | 135 | 7.27 | 0.698 | 0.448 | 1.17 | 1.17 | 0.263 | 150 | 10.7 | 1.16 | -1.5 |
| sg13g2_dfrbp_2 | sf | XP5 | saturation | 0.571 | 0.479 | -0.000 | 46.5 | 46.6 | 2.75 | 0.358 | 0.201 | 0.582 | 0.584 | 0.142 | 48.3 | 3.8 | 0.594 | 2.0 |
| sg13g2_dfrbp_2 | sf | XP6 | linear | 0.721 | 0.092 | 0.479 | 28.9 | 28.9 | 35.7 | 0.361 | 0.281 | 0.654 | 0.656 | 0.139 | 27.8 | -3.9 | 0.67 | 2.5 |
| sg13g2_dfrbp_2 | sf | XP8 | saturation | 0.571 | 0.571 | -0.000 | 121 | 121 | 7.3 | 0.869 | 0.477 | 1.4 | 1.4 | 0.303 | 123 | 1.5 | 1.41 | 0.8 |
| sg13g2_dfrbpq_1 | sf | XN5 | saturation | 0.709 | 0.138 | 0.491 | 54.1 | 54 | 13.4 | 0.422 | 0.295 | 0.727 | 0.727 | 0.156 | 54.6 | 0.9 | 0.656 | -9.8 |
| sg13g2_dfrbpq_1 | sf | XN6 | saturation | 0.620 | 0.481 | 0.010 | 61.4 | 61.3 | 3.81 | 0.392 | 0.259 | 0.669 | 0.669 | 0.162 | 68.5 | 11.5 | 0.656 | -1.9 |
| sg13g2_dfrbpq_1 | sf | XN7 | linear | 1.200 | 0.010 | 0.000 | 7.6 | 7.6 | 538 | 0.417 | 0.415 | 0.835 | 0.835 | 0.19 | 6.74 | -11.3 | 0.74 | -11.3 |
| sg13g2_dfrbpq_1 | sf | XN8 | saturation | 0.629 | 0.629 | 0.000 | 135 | 135 | 7.27 | 0.698 | 0.448 | 1.17 | 1.17 | 0.263 | 150 | 10.7 | 1.16 | -1.5 |
| sg13g2_dfrbpq_1 | sf | XP5 | saturation | 0.571 | 0.479 | -0.000 | 46.5 | 46.6 | 2.75 | 0.358 | 0.201 | 0.582 | 0.584 | 0.142 | 48.3 | 3.8 | 0.594 | 2.0 |
| sg13g2_dfrbpq_1 | sf | XP6 | linear | 0.721 | 0.092 | 0.479 | 28.9 | 28.9 | 35.7 | 0.361 | 0.281 | 0.654 | 0.656 | 0.139 | 27.8 | -3.9 | 0.67 | 2.5 |
| sg13g2_dfrbpq_1 | sf | XP8 | saturation | 0.571 | 0.571 | -0.000 | 121 | 121 | 7.3 | 0.869 | 0.477 | 1.4 | 1.4 | 0.303 | 123 | 1.5 | 1.41 | 0.8 |
| sg13g2_sdfrbp_1 | sf | XN11 | saturation | 0.709 | 0.138 | 0.491 | 54.1 | 54 | 13.4 | 0.422 | 0.295 | 0.727 | 0.727 | 0.156 | 54.6 | 0.9 | 0.656 | -9.8 |
| sg13g2_sdfrbp_1 | sf | XN12 | saturation | 0.620 | 0.481 | 0.010 | 61.4 | 61.3 | 3.81 | 0.392 | 0.259 | 0.669 | 0.669 | 0.162 | 68.5 | 11.5 | 0.656 | -1.9 |
| sg13g2_sdfrbp_1 | sf | XN13 | linear | 1.200 | 0.010 | 0.000 | 7.6 | 7.6 | 538 | 0.417 | 0.415 | 0.835 | 0.835 | 0.19 | 6.74 | -11.3 | 0.74 | -11.3 |
| sg13g2_sdfrbp_1 | sf | XN14 | saturation | 0.629 | 0.629 | 0.000 | 135 | 135 | 7.27 | 0.698 | 0.448 | 1.17 | 1.17 | 0.263 | 150 | 10.7 | 1.16 | -1.5 |
| sg13g2_sdfrbp_1 | sf | XP11 | saturation | 0.571 | 0.479 | -0.000 | 46.5 | 46.6 | 2.75 | 0.358 | 0.201 | 0.582 | 0.584 | 0.142 | 48.3 | 3.8 | 0.594 | 2.0 |
| sg13g2_sdfrbp_1 | sf | XP12 | linear | 0.721 | 0.092 | 0.479 | 28.9 | 28.9 | 35.7 | 0.361 | 0.281 | 0.654 | 0.656 | 0.139 | 27.8 | -3.9 | 0.67 | 2.5 |
| sg13g2_sdfrbp_1 | sf | XP14 | saturation | 0.571 | 0.571 | -0.000 | 121 | 121 | 7.3 | 0.869 | 0.477 | 1.4 | 1.4 | 0.303 | 123 | 1.5 | 1.41 | 0.8 |
| sg13g2_dlhq_1 | sf | XN5 | saturation | 0.720 | 0.151 | 0.480 | 60.2 | 60.2 | 13.7 | 0.426 | 0.294 | 0.73 | 0.73 | 0.156 | 58.9 | -2.2 | 0.656 | -10.1 |
| sg13g2_dlhq_1 | sf | XN6 | saturation | 0.632 | 0.480 | 0.000 | 67.9 | 67.8 | 4.26 | 0.397 | 0.26 | 0.674 | 0.674 | 0.162 | 73.8 | 8.6 | 0.656 | -2.7 |
| sg13g2_dlhq_1 | sf | XN7 | saturation | 0.632 | 0.632 | 0.000 | 138 | 138 | 7.39 | 0.699 | 0.448 | 1.18 | 1.18 | 0.263 | 152 | 10.5 | 1.16 | -1.6 |
| sg13g2_dlhq_1 | sf | XP5 | saturation | 0.568 | 0.479 | -0.000 | 45.8 | 45.9 | 2.7 | 0.358 | 0.201 | 0.582 | 0.584 | 0.142 | 47.7 | 4.1 | 0.594 | 2.1 |
| sg13g2_dlhq_1 | sf | XP6 | linear | 0.721 | 0.089 | 0.479 | 28.1 | 28.1 | 36.5 | 0.36 | 0.283 | 0.654 | 0.656 | 0.139 | 26.9 | -4.5 | 0.67 | 2.4 |
| sg13g2_dlhq_1 | sf | XP7 | saturation | 0.568 | 0.568 | -0.000 | 134 | 134 | 8.14 | 0.973 | 0.535 | 1.57 | 1.57 | 0.337 | 136 | 1.2 | 1.58 | 0.8 |
| sg13g2_dllrq_1 | sf | XN5 | saturation | 0.720 | 0.152 | 0.480 | 60.4 | 60.4 | 13.6 | 0.426 | 0.294 | 0.73 | 0.73 | 0.156 | 59.1 | -2.3 | 0.656 | -10.1 |
| sg13g2_dllrq_1 | sf | XN6 | saturation | 0.632 | 0.480 | 0.000 | 68.1 | 68 | 4.27 | 0.398 | 0.26 | 0.674 | 0.674 | 0.162 | 73.9 | 8.5 | 0.656 | -2.7 |
| sg13g2_dllrq_1 | sf | XN7 | saturation | 0.621 | 0.621 | 0.011 | 125 | 125 | 6.81 | 0.692 | 0.447 | 1.17 | 1.17 | 0.263 | 140 | 12.0 | 1.16 | -1.0 |
| sg13g2_dllrq_1 | sf | XN8 | linear | 1.200 | 0.011 | 0.000 | 15.9 | 15.9 | 984 | 0.732 | 0.727 | 1.46 | 1.46 | 0.321 | 14.2 | -10.9 | 1.3 | -10.8 |
| sg13g2_dllrq_1 | sf | XP5 | saturation | 0.568 | 0.479 | -0.000 | 45.7 | 45.8 | 2.7 | 0.358 | 0.201 | 0.581 | 0.584 | 0.142 | 47.6 | 4.1 | 0.594 | 2.1 |
| sg13g2_dllrq_1 | sf | XP6 | linear | 0.721 | 0.088 | 0.479 | 28 | 28 | 36.6 | 0.36 | 0.283 | 0.654 | 0.657 | 0.139 | 26.7 | -4.6 | 0.67 | 2.4 |
| sg13g2_dllrq_1 | sf | XP7 | saturation | 0.568 | 0.568 | -0.000 | 119 | 119 | 7.17 | 0.867 | 0.477 | 1.4 | 1.4 | 0.303 | 121 | 1.6 | 1.41 | 0.9 |
| sg13g2_dfrbp_1 | fs | XN5 | linear | 0.698 | 0.062 | 0.502 | 38.8 | 38.8 | 61.3 | 0.421 | 0.364 | 0.792 | 0.792 | 0.146 | 45.7 | 17.7 | 0.782 | -1.2 |
| sg13g2_dfrbp_1 | fs | XN6 | saturation | 0.555 | 0.492 | 0.009 | 61.8 | 61.7 | 3.88 | 0.398 | 0.264 | 0.681 | 0.681 | 0.149 | 70 | 13.3 | 0.691 | 1.5 |
| sg13g2_dfrbp_1 | fs | XN7 | linear | 1.200 | 0.009 | 0.000 | 6.36 | 6.37 | 573 | 0.431 | 0.429 | 0.862 | 0.862 | 0.176 | 6.26 | -1.7 | 0.782 | -9.3 |
| sg13g2_dfrbp_1 | fs | XN8 | saturation | 0.564 | 0.564 | 0.000 | 128 | 127 | 7.5 | 0.707 | 0.459 | 1.2 | 1.2 | 0.247 | 140 | 10.0 | 1.22 | 1.7 |
| sg13g2_dfrbp_1 | fs | XP5 | saturation | 0.636 | 0.467 | -0.000 | 42.9 | 43 | 2.59 | 0.35 | 0.198 | 0.568 | 0.571 | 0.154 | 44.3 | 3.3 | 0.566 | -0.4 |
| sg13g2_dfrbp_1 | fs | XP6 | saturation | 0.733 | 0.169 | 0.467 | 36.7 | 36.7 | 9.69 | 0.362 | 0.227 | 0.603 | 0.605 | 0.148 | 39 | 6.3 | 0.566 | -6.1 |
| sg13g2_dfrbp_1 | fs | XP8 | saturation | 0.636 | 0.636 | -0.000 | 118 | 118 | 6.89 | 0.848 | 0.464 | 1.36 | 1.37 | 0.322 | 122 | 3.0 | 1.35 | -1.2 |
| sg13g2_dfrbp_2 | fs | XN5 | linear | 0.698 | 0.062 | 0.502 | 38.8 | 38.8 | 61.3 | 0.421 | 0.364 | 0.792 | 0.792 | 0.146 | 45.7 | 17.7 | 0.782 | -1.2 |
| sg13g2_dfrbp_2 | fs | XN6 | saturation | 0.555 | 0.492 | 0.009 | 61.8 | 61.7 | 3.88 | 0.398 | 0.264 | 0.681 | 0.681 | 0.149 | 70 | 13.3 | 0.691 | 1.5 |
| sg13g2_dfrbp_2 | fs | XN7 | linear | 1.200 | 0.009 | 0.000 | 6.36 | 6.37 | 573 | 0.431 | 0.429 | 0.862 | 0.862 | 0.176 | 6.26 | -1.7 | 0.782 | -9.3 |
| sg13g2_dfrbp_2 | fs | XN8 | saturation | 0.564 | 0.564 | 0.000 | 128 | 127 | 7.5 | 0.707 | 0.459 | 1.2 | 1.2 | 0.247 | 140 | 10.0 | 1.22 | 1.7 |
| sg13g2_dfrbp_2 | fs | XP5 | saturation | 0.636 | 0.467 | -0.000 | 42.9 | 43 | 2.59 | 0.35 | 0.198 | 0.568 | 0.571 | 0.154 | 44.3 | 3.3 | 0.566 | -0.4 |
| sg13g2_dfrbp_2 | fs | XP6 | saturation | 0.733 | 0.169 | 0.467 | 36.7 | 36.7 | 9.69 | 0.362 | 0.227 | 0.603 | 0.605 | 0.148 | 39 | 6.3 | 0.566 | -6.1 |
| sg13g2_dfrbp_2 | fs | XP8 | saturation | 0.636 | 0.636 | -0.000 | 118 | 118 | 6.89 | 0.848 | 0.464 | 1.36 | 1.37 | 0.322 | 122 | 3.0 | 1.35 | -1.2 |
| sg13g2_dfrbpq_1 | fs | XN5 | linear | 0.698 | 0.062 | 0.502 | 38.8 | 38.8 | 61.3 | 0.421 | 0.364 | 0.792 | 0.792 | 0.146 | 45.7 | 17.7 | 0.782 | -1.2 |
| sg13g2_dfrbpq_1 | fs | XN6 | saturation | 0.555 | 0.492 | 0.009 | 61.8 | 61.7 | 3.88 | 0.398 | 0.264 | 0.681 | 0.681 | 0.149 | 70 | 13.3 | 0.691 | 1.5 |
| sg13g2_dfrbpq_1 | fs | XN7 | linear | 1.200 | 0.009 | 0.000 | 6.36 | 6.37 | 573 | 0.431 | 0.429 | 0.862 | 0.862 | 0.176 | 6.26 | -1.7 | 0.782 | -9.3 |
| sg13g2_dfrbpq_1 | fs | XN8 | saturation | 0.564 | 0.564 | 0.000 | 128 | 127 | 7.5 | 0.707 | 0.459 | 1.2 | 1.2 | 0.247 | 140 | 10.0 | 1.22 | 1.7 |
| sg13g2_dfrbpq_1 | fs | XP5 | saturation | 0.636 | 0.467 | -0.000 | 42.9 | 43 | 2.59 | 0.35 | 0.198 | 0.568 | 0.571 | 0.154 | 44.3 | 3.3 | 0.566 | -0.4 |
| sg13g2_dfrbpq_1 | fs | XP6 | saturation | 0.733 | 0.169 | 0.467 | 36.7 | 36.7 | 9.69 | 0.362 | 0.227 | 0.603 | 0.605 | 0.148 | 39 | 6.3 | 0.566 | -6.1 |
| sg13g2_dfrbpq_1 | fs | XP8 | saturation | 0.636 | 0.636 | -0.000 | 118 | 118 | 6.89 | 0.848 | 0.464 | 1.36 | 1.37 | 0.322 | 122 | 3.0 | 1.35 | -1.2 |
| sg13g2_sdfrbp_1 | fs | XN11 | linear | 0.698 | 0.062 | 0.502 | 38.8 | 38.8 | 61.3 | 0.421 | 0.364 | 0.792 | 0.792 | 0.146 | 45.7 | 17.7 | 0.782 | -1.2 |
| sg13g2_sdfrbp_1 | fs | XN12 | saturation | 0.555 | 0.492 | 0.009 | 61.8 | 61.7 | 3.88 | 0.398 | 0.264 | 0.681 | 0.681 | 0.149 | 70 | 13.3 | 0.691 | 1.5 |
| sg13g2_sdfrbp_1 | fs | XN13 | linear | 1.200 | 0.009 | 0.000 | 6.36 | 6.37 | 573 | 0.431 | 0.429 | 0.862 | 0.862 | 0.176 | 6.26 | -1.7 | 0.782 | -9.3 |
| sg13g2_sdfrbp_1 | fs | XN14 | saturation | 0.564 | 0.564 | 0.000 | 128 | 127 | 7.5 | 0.707 | 0.459 | 1.2 | 1.2 | 0.247 | 140 | 10.0 | 1.22 | 1.7 |
| sg13g2_sdfrbp_1 | fs | XP11 | saturation | 0.636 | 0.467 | -0.000 | 42.9 | 43 | 2.59 | 0.35 | 0.198 | 0.568 | 0.571 | 0.154 | 44.3 | 3.3 | 0.566 | -0.4 |
| sg13g2_sdfrbp_1 | fs | XP12 | saturation | 0.733 | 0.169 | 0.467 | 36.7 | 36.7 | 9.69 | 0.362 | 0.227 | 0.603 | 0.605 | 0.148 | 39 | 6.3 | 0.566 | -6.1 |
| sg13g2_sdfrbp_1 | fs | XP14 | saturation | 0.636 | 0.636 | -0.000 | 118 | 118 | 6.89 | 0.848 | 0.464 | 1.36 | 1.37 | 0.322 | 122 | 3.0 | 1.35 | -1.2 |
| sg13g2_dlhq_1 | fs | XN5 | linear | 0.705 | 0.071 | 0.495 | 44.5 | 44.5 | 58.9 | 0.426 | 0.36 | 0.792 | 0.792 | 0.146 | 53 | 19.1 | 0.782 | -1.2 |
| sg13g2_dlhq_1 | fs | XN6 | saturation | 0.566 | 0.495 | 0.000 | 68.4 | 68.3 | 4.31 | 0.403 | 0.265 | 0.686 | 0.686 | 0.149 | 76.4 | 11.7 | 0.691 | 0.7 |
| sg13g2_dlhq_1 | fs | XN7 | saturation | 0.566 | 0.566 | 0.000 | 130 | 130 | 7.63 | 0.709 | 0.459 | 1.2 | 1.2 | 0.247 | 143 | 9.9 | 1.22 | 1.5 |
| sg13g2_dlhq_1 | fs | XP5 | saturation | 0.634 | 0.469 | -0.000 | 42.3 | 42.4 | 2.53 | 0.349 | 0.198 | 0.568 | 0.57 | 0.154 | 43.9 | 3.7 | 0.566 | -0.3 |
| sg13g2_dlhq_1 | fs | XP6 | saturation | 0.731 | 0.165 | 0.469 | 35.9 | 36 | 9.83 | 0.361 | 0.227 | 0.603 | 0.606 | 0.148 | 38.5 | 7.2 | 0.566 | -6.2 |
| sg13g2_dlhq_1 | fs | XP7 | saturation | 0.634 | 0.634 | -0.000 | 131 | 131 | 7.68 | 0.95 | 0.52 | 1.53 | 1.53 | 0.359 | 134 | 2.6 | 1.51 | -1.3 |
| sg13g2_dllrq_1 | fs | XN5 | linear | 0.705 | 0.071 | 0.495 | 44.4 | 44.3 | 59.2 | 0.425 | 0.36 | 0.792 | 0.792 | 0.146 | 52.7 | 18.9 | 0.782 | -1.2 |
| sg13g2_dllrq_1 | fs | XN6 | saturation | 0.566 | 0.495 | 0.000 | 68.3 | 68.1 | 4.3 | 0.403 | 0.265 | 0.686 | 0.686 | 0.149 | 76.3 | 11.7 | 0.691 | 0.7 |
| sg13g2_dllrq_1 | fs | XN7 | saturation | 0.556 | 0.556 | 0.010 | 118 | 118 | 7.05 | 0.701 | 0.458 | 1.19 | 1.19 | 0.247 | 131 | 10.8 | 1.22 | 2.1 |
| sg13g2_dllrq_1 | fs | XN8 | linear | 1.200 | 0.010 | 0.000 | 12.2 | 12.2 | 1.04e+03 | 0.754 | 0.751 | 1.51 | 1.51 | 0.297 | 12.1 | -1.0 | 1.38 | -8.7 |
| sg13g2_dllrq_1 | fs | XP5 | saturation | 0.634 | 0.469 | -0.000 | 42.4 | 42.5 | 2.54 | 0.349 | 0.198 | 0.568 | 0.57 | 0.154 | 43.9 | 3.7 | 0.566 | -0.3 |
| sg13g2_dllrq_1 | fs | XP6 | saturation | 0.731 | 0.165 | 0.469 | 36 | 36.1 | 9.81 | 0.361 | 0.227 | 0.603 | 0.606 | 0.148 | 38.6 | 7.0 | 0.566 | -6.2 |
| sg13g2_dllrq_1 | fs | XP7 | saturation | 0.634 | 0.634 | -0.000 | 116 | 117 | 6.79 | 0.847 | 0.464 | 1.36 | 1.37 | 0.323 | 120 | 3.1 | 1.35 | -1.2 |

## Worst errors and misses

Each cell's worst error over the corners of this run:

| Cell | Worst gm error (%) | Device and corner | Worst Cgg error (%) | Device and corner |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 31.3 | XP6 at ss | -14.8 | XN7 at ss |
| sg13g2_dfrbp_2 | 31.3 | XP6 at ss | -14.8 | XN7 at ss |
| sg13g2_dfrbpq_1 | 31.3 | XP6 at ss | -14.8 | XN7 at ss |
| sg13g2_sdfrbp_1 | 31.3 | XP12 at ss | -14.8 | XN13 at ss |
| sg13g2_dlhq_1 | 31.8 | XP6 at ss | -11.3 | XN5 at tt |
| sg13g2_dllrq_1 | 32.2 | XP6 at ss | -14.3 | XN8 at ss |

| Cell | Corner | Worst gm error (%) | Device | Worst Cgg error (%) | Device |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 27.7 | XN5 | -11.2 | XN5 |
| sg13g2_dfrbp_2 | tt | 27.7 | XN5 | -11.2 | XN5 |
| sg13g2_dfrbpq_1 | tt | 27.7 | XN5 | -11.2 | XN5 |
| sg13g2_sdfrbp_1 | tt | 27.7 | XN11 | -11.2 | XN11 |
| sg13g2_dlhq_1 | tt | 20.5 | XN5 | -11.3 | XN5 |
| sg13g2_dllrq_1 | tt | 20.5 | XN5 | -11.3 | XN5 |
| sg13g2_dfrbp_1 | ss | 31.3 | XP6 | -14.8 | XN7 |
| sg13g2_dfrbp_2 | ss | 31.3 | XP6 | -14.8 | XN7 |
| sg13g2_dfrbpq_1 | ss | 31.3 | XP6 | -14.8 | XN7 |
| sg13g2_sdfrbp_1 | ss | 31.3 | XP12 | -14.8 | XN13 |
| sg13g2_dlhq_1 | ss | 31.8 | XP6 | -9.5 | XN5 |
| sg13g2_dllrq_1 | ss | 32.2 | XP6 | -14.3 | XN8 |
| sg13g2_dfrbp_1 | ff | 18.2 | XN5 | -6.7 | XN7 |
| sg13g2_dfrbp_2 | ff | 18.2 | XN5 | -6.7 | XN7 |
| sg13g2_dfrbpq_1 | ff | 18.2 | XN5 | -6.7 | XN7 |
| sg13g2_sdfrbp_1 | ff | 18.2 | XN11 | -6.7 | XN13 |
| sg13g2_dlhq_1 | ff | 19.3 | XN5 | 3.4 | XP6 |
| sg13g2_dllrq_1 | ff | 20.3 | XN8 | -6.1 | XN8 |
| sg13g2_dfrbp_1 | sf | 11.5 | XN6 | -11.3 | XN7 |
| sg13g2_dfrbp_2 | sf | 11.5 | XN6 | -11.3 | XN7 |
| sg13g2_dfrbpq_1 | sf | 11.5 | XN6 | -11.3 | XN7 |
| sg13g2_sdfrbp_1 | sf | 11.5 | XN12 | -11.3 | XN13 |
| sg13g2_dlhq_1 | sf | 10.5 | XN7 | -10.1 | XN5 |
| sg13g2_dllrq_1 | sf | 12.0 | XN7 | -10.8 | XN8 |
| sg13g2_dfrbp_1 | fs | 17.7 | XN5 | -9.3 | XN7 |
| sg13g2_dfrbp_2 | fs | 17.7 | XN5 | -9.3 | XN7 |
| sg13g2_dfrbpq_1 | fs | 17.7 | XN5 | -9.3 | XN7 |
| sg13g2_sdfrbp_1 | fs | 17.7 | XN11 | -9.3 | XN13 |
| sg13g2_dlhq_1 | fs | 19.1 | XN5 | -6.2 | XP6 |
| sg13g2_dllrq_1 | fs | 18.9 | XN5 | -8.7 | XN8 |

21 figures miss the bound (6 at tt, 13 at ss, 2 at ff). The overdrive below is Vgs less the model's own threshold at the device's Vsb. A square law is weakest near threshold, where moderate inversion begins, and deep in the linear region, where gm is a small difference of large terms. signoff judges the same worst errors on the kit's own netlist (signoff/library.toml), and the cells that miss there stand in signoff/pending with their errors.

| Cell | Corner | Device | Region | Vgs (V) | Vds (V) | Vsb (V) | Overdrive (V) | Figure | Error (%) | Bound (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | XN5 | saturation | 0.698 | 0.095 | 0.502 | 0.221 | gm | 27.7 | 20 |
| sg13g2_dfrbp_2 | tt | XN5 | saturation | 0.698 | 0.095 | 0.502 | 0.221 | gm | 27.7 | 20 |
| sg13g2_dfrbpq_1 | tt | XN5 | saturation | 0.698 | 0.095 | 0.502 | 0.221 | gm | 27.7 | 20 |
| sg13g2_sdfrbp_1 | tt | XN11 | saturation | 0.698 | 0.095 | 0.502 | 0.221 | gm | 27.7 | 20 |
| sg13g2_dlhq_1 | tt | XN5 | saturation | 0.707 | 0.107 | 0.493 | 0.231 | gm | 20.5 | 20 |
| sg13g2_dllrq_1 | tt | XN5 | saturation | 0.707 | 0.107 | 0.493 | 0.231 | gm | 20.5 | 20 |
| sg13g2_dfrbp_1 | ss | XN6 | saturation | 0.532 | 0.441 | 0.006 | 0.131 | gm | 24.2 | 20 |
| sg13g2_dfrbp_1 | ss | XP6 | saturation | 0.647 | 0.109 | 0.433 | 0.220 | gm | 31.3 | 20 |
| sg13g2_dfrbp_2 | ss | XN6 | saturation | 0.532 | 0.441 | 0.006 | 0.131 | gm | 24.2 | 20 |
| sg13g2_dfrbp_2 | ss | XP6 | saturation | 0.647 | 0.109 | 0.433 | 0.220 | gm | 31.3 | 20 |
| sg13g2_dfrbpq_1 | ss | XN6 | saturation | 0.532 | 0.441 | 0.006 | 0.131 | gm | 24.2 | 20 |
| sg13g2_dfrbpq_1 | ss | XP6 | saturation | 0.647 | 0.109 | 0.433 | 0.220 | gm | 31.3 | 20 |
| sg13g2_sdfrbp_1 | ss | XN12 | saturation | 0.532 | 0.441 | 0.006 | 0.131 | gm | 24.2 | 20 |
| sg13g2_sdfrbp_1 | ss | XP12 | saturation | 0.647 | 0.109 | 0.433 | 0.220 | gm | 31.3 | 20 |
| sg13g2_dlhq_1 | ss | XN6 | saturation | 0.541 | 0.441 | 0.000 | 0.140 | gm | 21.5 | 20 |
| sg13g2_dlhq_1 | ss | XP6 | linear | 0.646 | 0.105 | 0.434 | 0.219 | gm | 31.8 | 20 |
| sg13g2_dllrq_1 | ss | XN6 | saturation | 0.540 | 0.442 | 0.000 | 0.140 | gm | 21.7 | 20 |
| sg13g2_dllrq_1 | ss | XN8 | linear | 1.080 | 0.008 | 0.000 | 0.680 | gm | -20.1 | 20 |
| sg13g2_dllrq_1 | ss | XP6 | linear | 0.646 | 0.106 | 0.434 | 0.219 | gm | 32.2 | 20 |
| sg13g2_dllrq_1 | ff | XN5 | linear | 0.789 | 0.131 | 0.531 | 0.306 | gm | 20.1 | 20 |
| sg13g2_dllrq_1 | ff | XN8 | linear | 1.320 | 0.019 | 0.000 | 0.889 | gm | 20.3 | 20 |

![hand-model errors per cell](release1_errors.png)
