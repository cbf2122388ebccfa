# Release 1: balance point, device benches and hand model

Made by `balancepoint release1 --cells sg13g2_dfrbp_1 sg13g2_dlhq_1 --corners tt --jobs 2` at commit a186c5a, 2026-12-19 22:19 UTC.
The run took 4.2 s of wall time on 2 workers.

Each cell is held with its master loop closed (clock at its closed level, data low, reset inactive). The balance point ties the two master storage nodes through 0 V; the saddle is the operating point reached from `.nodeset` at Vbal without the tie. Every device of the master loop is then simulated alone at its balance-point bias.

## Balance and saddle points

| Cell | Corner | Vbal (V) | Tie current (uA) | Saddle node A (V) | Saddle node B (V) | Distance (mV) | Outputs at the saddle (V) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 0.5970 | -0.742 | net6 0.6004 | net4 0.5891 | 11.33 | Q 0.000, Q_N 0.881 |
| sg13g2_dlhq_1 | tt | 0.5995 | -1.705 | qint 0.6069 | qint_b 0.5832 | 23.70 | Q 0.961 |

## Storage-node capacitance

The capacitance of each storage node is summed from the devices' own operating-point figures (intrinsic terms, overlaps and junctions), with the nets that a closed switch joins to it. The second simulation forces every other net at its balance-point voltage and reads Im(I)/(omega V) at 10 MHz. The check fails a run beyond 5%.

| Cell | Corner | Node | Nets | Summed (fF) | AC (fF) | Difference (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | net6 | net6 | 4.51 | 4.46 | 1.03 |
| sg13g2_dfrbp_1 | tt | net4 | net4 net5 | 14.1 | 14.1 | -0.12 |
| sg13g2_dlhq_1 | tt | qint | qint | 5.12 | 5.01 | 2.15 |
| sg13g2_dlhq_1 | tt | qint_b | qint_b | 5.58 | 5.6 | -0.23 |

## Hand model

The bound is 20% for gm and 15% for Cgg, the figures we started from. We keep them because tau_a = C/(gm_n + gm_p) inherits the gm error one for one, and a hand estimate of tau that is off by more than a fifth no longer tells the designer which cell is faster. The model is the square law with body effect, channel-length modulation, mobility degradation and velocity saturation (VDSAT = kappa (VGS - Vt), with Idsat (2 - x) x below it, x = VDS/VDSAT), fitted on one reference device of each type (W 740n nMOS, W 1u pMOS, L 130n) biased at Vgs = Vds = VDD/2. Its gate, linear-region, drain and body sweeps (the body to VDD/2 of reverse bias) are fitted above 2% of the largest current, where a square law can hold. The reference device is simulated on its own, so no cell device is fitted at its own bias, but the forward inverters of sg13g2_dfrbp_1 (XN8, XP8) share its size and lie within 10 mV of its bias.

Note that the velocity-saturation term and the body sweep to VDD/2 were added after the first run of these two cells at tt, which gave gm errors up to 33% (XN6) with neither. The devices below are therefore no unseen test of those two choices; the other four cells and four corners of release 1 will be the first.

| Corner | Type | k' (uA/V^2) | Vt0 (V) | gamma (V^0.5) | lambda (1/V) | theta (1/V) | kappa | Cox (fF/um^2) | Cov (fF/um) | Current fit rms (%) | Cj0 (fF) | phi (V) | m | Junction fit rms (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nMOS | 71.7 | 0.435 | 0.181 | 2.005 | 0.000 | 0.346 | 4.82 | 0.593 | 8.0 | 0.31 | 0.655 | 0.303 | 0.02 |
| tt | pMOS | 42 | 0.392 | 0.264 | 1.297 | 0.000 | 0.531 | 4.05 | 0.515 | 5.5 | 0.384 | 0.692 | 0.329 | 0.02 |

The model's equations follow "Semiconductor Devices and Models" (sections "Small Signal Model of MOSFETs in Saturation" and "Mobility Degradation") with the linear region of "CMOS VLSI Design, Lecture 02 (MOS transistor theory)". Its tests work the document's NMOS example ("Example—Small Signal Model") and differ from the document in two places, because the document's printed values do not follow from its own inputs:

| Quantity | Printed | Recomputed from the printed inputs | Cause |
|---|---|---|---|
| Cdb | 1.85 fF | 0.78 fF | junction law with Cdb0 = 1.125 fF, VDB = 0.75 V, psi0 = 0.69 V |
| rds | 22.2 kOhm | 4.50 kOhm | 1/(lambda IDS) with lambda = 2.22 1/V and IDS = 100 uA; 22.2 kOhm belongs to lambda = 0.45 1/V |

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
| sg13g2_dlhq_1 | tt | XN5 | saturation | 0.707 | 0.107 | 0.493 | 53.9 | 53.9 | 28.2 | 0.428 | 0.323 | 0.759 | 0.759 | 0.151 | 65 | 20.5 | 0.673 | -11.3 |
| sg13g2_dlhq_1 | tt | XN6 | saturation | 0.600 | 0.493 | 0.000 | 68.1 | 67.9 | 4.31 | 0.399 | 0.262 | 0.679 | 0.679 | 0.155 | 75.9 | 11.6 | 0.673 | -0.9 |
| sg13g2_dlhq_1 | tt | XN7 | saturation | 0.600 | 0.600 | 0.000 | 133 | 133 | 7.58 | 0.703 | 0.453 | 1.19 | 1.19 | 0.255 | 148 | 11.0 | 1.19 | 0.0 |
| sg13g2_dlhq_1 | tt | XP5 | saturation | 0.600 | 0.479 | -0.000 | 44 | 44 | 2.6 | 0.353 | 0.199 | 0.574 | 0.577 | 0.148 | 45.8 | 4.3 | 0.58 | 1.1 |
| sg13g2_dlhq_1 | tt | XP6 | linear | 0.721 | 0.121 | 0.479 | 32.4 | 32.5 | 19.6 | 0.362 | 0.254 | 0.629 | 0.631 | 0.143 | 35.9 | 10.6 | 0.654 | 4.0 |
| sg13g2_dlhq_1 | tt | XP7 | saturation | 0.600 | 0.600 | -0.000 | 132 | 133 | 7.91 | 0.962 | 0.527 | 1.55 | 1.55 | 0.348 | 134 | 1.3 | 1.55 | -0.2 |

## Worst errors and misses

| Cell | Corner | Worst gm error (%) | Device | Worst Cgg error (%) | Device |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 27.7 | XN5 | -11.2 | XN5 |
| sg13g2_dlhq_1 | tt | 20.5 | XN5 | -11.3 | XN5 |

Each figure below misses the bound and stands in signoff/pending with its error.

| Cell | Corner | Device | Figure | Error (%) | Bound (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | XN5 | gm | 27.7 | 20 |
| sg13g2_dlhq_1 | tt | XN5 | gm | 20.5 | 20 |

![hand-model errors](release1_errors.png)
