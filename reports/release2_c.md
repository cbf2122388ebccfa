# Release 2 (c): tau and T0 by transient bisection and fit

Made by `balancepoint release2c --jobs 2` at commit 927e5d6 with uncommitted changes, 2026-12-20 01:41 UTC. It covers 2 cell-corners: sg13g2_dfrbp_1, sg13g2_dlhq_1 at tt.
The run took 555.1 s of wall time on 2 workers.

Each data edge is bisected in one ngspice session on the probe copy of the cell: both ends of a 200 ps bracket first, which must capture and fail, then 45 halvings. A first clock pulse stores the old data, and the measured clock edge then holds the master closed to the stop time. A run captures or fails when the master pair has resolved to within 20% of VDD of the new or the old data at its stop time, and is unresolved otherwise or when it stops early; an unresolved run ends the bisection and marks the floor. A short pilot bisection of each edge places the bracket, and the first edge's pilot sets the stop time of every run from its slope, later for deeper runs.

The setting is fixed: a 1 ps step limit, reltol 0.0001, 1 fF on every output (Q, and Q_N where the cell has it), and linear clock and data ramps of 18.6 ps from 20% to 80% of VDD. The offset d is counted from the midpoint of the final bracket.

Clock-to-Q is Q's last 50% crossing where Q ends at the new data and the master pair has already moved half of VDD towards it; otherwise it is the pair's 80% separation plus the master-to-Q delay of the shallowest run that has both. The fit t = a - tau ln(d / 1 s) is made with lmfit from the first point whose local slope lies within 10% of the deep slope down to the floor, and no fitted point lies nearer the metastable offset than 1e4 final brackets. T0 = 2 exp(a / tau).

## Fits

Q at the saddle is Q's level with the master held at its saddle (1 fF on the outputs). Where it lies on the new data's side of VDD/2, Q crosses without waiting for the master, and the edge is timed by the pair.

| Cell | Corner | Edge | Q at the saddle (V) | Metastable offset (ps) | Final bracket (s) | Timing | Master-to-Q (ps) | Points | d from (s) | d to (s) | tau (ps) | T0 (ps) | Residual rms (ps) | Residual max (ps) | Long-offset clock-to-Q (ps) | Runs | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 0.000 | 93.5998 | 5.69e-24 | Q | - | 10 | 5.2e-13 | 7.6e-20 | 63.71 | 325.1 | 3.29 | 7.01 | 179.1 | 47 | 126 |
| sg13g2_dfrbp_1 | tt | fall | 0.000 | 97.2176 | 5.69e-24 | pair + delay | 205.9 | 16 | 3.34e-11 | 7.44e-20 | 64.73 | 1.005e+04 | 1.60 | 3.19 | 159.4 | 47 | 123 |
| sg13g2_dlhq_1 | tt | rise | 0.961 | 92.6074 | 5.69e-24 | pair + delay | -3.7 | 15 | 8.34e-12 | 1.05e-19 | 61.69 | 161.3 | 1.20 | 3.70 | -59.5 | 47 | 63 |
| sg13g2_dlhq_1 | tt | fall | 0.961 | 38.0181 | 5.69e-24 | pair + delay | -1.3 | 13 | 2.03e-12 | 2.26e-19 | 61.47 | 142 | 1.77 | 4.65 | -25.3 | 47 | 50 |

## The two timings

Where both are defined, the slopes of Q's crossing and of the pair's separation against ln d must agree within 2%.

| Cell | Corner | Edge | Points | Slope of Q (ps) | Slope of the pair (ps) | Difference (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 16 | 65.10 | 66.11 | -1.52 |
| sg13g2_dfrbp_1 | tt | fall | fewer than 3 | - | - | - |
| sg13g2_dlhq_1 | tt | rise | fewer than 3 | - | - | - |
| sg13g2_dlhq_1 | tt | fall | fewer than 3 | - | - | - |

## Unseen offsets

clock-to-Q is simulated afresh on the kit's own cell netlist at offsets that no fit saw: midpoints between the capturing runs of the kit netlist's own bisection (from 1e4 final brackets to 1 ps), and two points between 1e3 and 1e4 final brackets, beyond the deepest fitted point. d is counted from that bisection's metastable offset. Each must lie within 5% or 2 ps, whichever is larger, of tau ln(T0 / (2 d)) from the published tau and T0 alone; the error below is a percentage of the prediction counted against no less than 40 ps, so the bound is 5 throughout.

| Cell | Corner | Edge | d (s) | Simulated (ps) | Predicted (ps) | Error (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 2.6e-13 | 414.0 | 410.2 | 0.91 |
| sg13g2_dfrbp_1 | tt | rise | 3.42e-15 | 681.7 | 686.2 | 0.65 |
| sg13g2_dfrbp_1 | tt | rise | 2.98e-18 | 1133.5 | 1134.9 | 0.13 |
| sg13g2_dfrbp_1 | tt | rise | 1.13e-19 | 1345.6 | 1343.3 | 0.17 |
| sg13g2_dfrbp_1 | tt | rise | 2.84e-20 | 1435.5 | 1431.4 | 0.28 |
| sg13g2_dfrbp_1 | tt | rise | 1.14e-20 | 1495.1 | 1489.8 | 0.35 |
| sg13g2_dfrbp_1 | tt | fall | 3.47e-13 | 620.8 | 620.3 | 0.09 |
| sg13g2_dfrbp_1 | tt | fall | 1.39e-16 | 1125.1 | 1126.5 | 0.12 |
| sg13g2_dfrbp_1 | tt | fall | 5.99e-18 | 1329.8 | 1330.2 | 0.03 |
| sg13g2_dfrbp_1 | tt | fall | 1.12e-19 | 1589.2 | 1587.9 | 0.08 |
| sg13g2_dfrbp_1 | tt | fall | 2.84e-20 | 1678.3 | 1676.4 | 0.11 |
| sg13g2_dfrbp_1 | tt | fall | 1.14e-20 | 1738.0 | 1735.8 | 0.13 |
| sg13g2_dlhq_1 | tt | rise | 2.64e-13 | 352.2 | 352.9 | 0.20 |
| sg13g2_dlhq_1 | tt | rise | 3.32e-15 | 621.9 | 622.8 | 0.15 |
| sg13g2_dlhq_1 | tt | rise | 8.41e-17 | 849.3 | 849.6 | 0.04 |
| sg13g2_dlhq_1 | tt | rise | 2.24e-19 | 1216.2 | 1215.2 | 0.08 |
| sg13g2_dlhq_1 | tt | rise | 2.84e-20 | 1344.1 | 1342.6 | 0.11 |
| sg13g2_dlhq_1 | tt | rise | 1.14e-20 | 1400.8 | 1399.1 | 0.12 |
| sg13g2_dlhq_1 | tt | fall | 1.88e-13 | 363.9 | 364.6 | 0.19 |
| sg13g2_dlhq_1 | tt | fall | 1.84e-15 | 647.6 | 649.3 | 0.27 |
| sg13g2_dlhq_1 | tt | fall | 1.65e-17 | 938.9 | 938.9 | 0.01 |
| sg13g2_dlhq_1 | tt | fall | 4.68e-19 | 1159.3 | 1157.9 | 0.13 |
| sg13g2_dlhq_1 | tt | fall | 2.84e-20 | 1332.7 | 1330.0 | 0.20 |
| sg13g2_dlhq_1 | tt | fall | 1.14e-20 | 1389.5 | 1386.3 | 0.22 |

The worst error is 0.91 (sg13g2_dfrbp_1, rise data), against a bound of 5.

## Quick-look pair

The cell's pair for a quick look is that of the edge with the larger window at its own long-offset clock-to-Q plus 10 tau.

| Cell | Corner | Edge | At (ps) | Window (s) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | fall | 806.7 | 3.89e-14 |
| sg13g2_dlhq_1 | tt | rise | 557.4 | 1.92e-14 |

![clock-to-Q against ln d](release2_c_fits.png)
