# Release 2 (c): tau and T0 by transient bisection and fit

Made by `balancepoint release2c --jobs 2` at commit c5c0146, 2026-12-20 02:28 UTC. It covers 2 cell-corners: sg13g2_dfrbp_1, sg13g2_dlhq_1 at tt.
The run took 192.6 s of wall time on 2 workers.

Each data edge is bisected in one ngspice session on the probe copy of the cell: both ends of a 200 ps bracket first, which must capture and fail, then 45 halvings. A first clock pulse stores the old data, and the measured clock edge then holds the master closed to the stop time. A run captures or fails when the master pair has resolved to within 20% of VDD of the new or the old data at its stop time, and is unresolved otherwise or when it stops early; an unresolved run ends the bisection and marks the floor. A short pilot bisection of each edge places the bracket, and the first edge's pilot sets the stop time of every run from its slope, later for deeper runs.

The setting is fixed: a 1 ps step limit, reltol 0.0001, 1 fF on every output (Q, and Q_N where the cell has it), and linear clock and data ramps of 18.6 ps from 20% to 80% of VDD. The offset d is counted from the midpoint of the final bracket.

Clock-to-Q is Q's last crossing of its level (below) where Q ends at the new data and the master pair has already moved a tenth of VDD towards it. Otherwise it is the pair's last 80% separation plus the master-to-Q delay of the shallowest run within 1 ps of the metastable offset that has both. The fit t = a - tau ln(d / 1 s) is made with lmfit from the first point whose local slope lies within 10% of the deep slope down to the floor, and no fitted point lies nearer the metastable offset than 1e4 final brackets. T0 = 2 exp(a / tau).

## Fits

Q at the saddle is Q's level with the master held at its saddle (1 fF on the outputs). It sets the level at which Q times an edge: VDD/2 where Q at the saddle lies on the old data's side; halfway from there to the new rail where it already lies on the new data's side, because Q reaches that only once the master resolves; and no level where Q sits within a tenth of VDD of the new rail, because then Q gets there without the master and the pair times the edge.

| Cell | Corner | Edge | Q at the saddle (V) | Q level (V) | Metastable offset (ps) | Final bracket (s) | Timing | Master-to-Q (ps) | Points | d from (s) | d to (s) | tau (ps) | T0 (ps) | Residual rms (ps) | Residual max (ps) | Long-offset clock-to-Q (ps) | Runs | Pilot (s) | Bisection (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 0.000 | 0.600 | 93.5998 | 5.69e-24 | Q | - | 10 | 5.2e-13 | 7.6e-20 | 63.71 | 325.1 | 3.29 | 7.01 | 179.1 | 47 | 44 | 113 |
| sg13g2_dfrbp_1 | tt | fall | 0.000 | - | 97.2176 | 5.69e-24 | pair + delay | -16.9 | 16 | 3.34e-11 | 7.44e-20 | 64.73 | 321.8 | 1.60 | 3.19 | 159.4 | 47 | 23 | 123 |
| sg13g2_dlhq_1 | tt | rise | 0.961 | 1.081 | 92.6074 | 5.69e-24 | pair + delay | -103.1 | 15 | 8.34e-12 | 1.05e-19 | 61.69 | 32.17 | 1.20 | 3.70 | -46.2 | 47 | 24 | 54 |
| sg13g2_dlhq_1 | tt | fall | 0.961 | 0.600 | 38.0181 | 5.69e-24 | Q | - | 11 | 7.6e-14 | 2.26e-19 | 61.21 | 28.04 | 1.96 | 4.34 | -25.3 | 47 | 12 | 55 |

## The two timings

Where both are defined, the slopes of Q's crossing and of the pair's separation against ln d must agree within 2%.

| Cell | Corner | Edge | Points | Slope of Q (ps) | Slope of the pair (ps) | Difference (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 16 | 65.10 | 66.11 | -1.52 |
| sg13g2_dfrbp_1 | tt | fall | fewer than 3 | - | - | - |
| sg13g2_dlhq_1 | tt | rise | 7 | 49.63 | 61.18 | -18.88 |
| sg13g2_dlhq_1 | tt | fall | 19 | 61.90 | 62.09 | -0.31 |

## Unseen offsets

clock-to-Q is simulated afresh on the kit's own cell netlist at offsets that no fit saw: midpoints between the capturing runs of the kit netlist's own bisection (from 1e4 final brackets to 0.1 ps), timed by Q or by the pair as its fit is, and two points between 1e3 and 1e4 final brackets, beyond the deepest fitted point. d is counted from that bisection's metastable offset. Each must lie within 5% or 2 ps, whichever is larger, of tau ln(T0 / (2 d)) from the published tau and T0 alone; the error below is a percentage of the prediction counted against no less than 40 ps, so the bound is 5 throughout.

| Cell | Corner | Edge | d (s) | Simulated (ps) | Predicted (ps) | Error (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 1.56e-14 | 586.1 | 589.3 | 0.54 |
| sg13g2_dfrbp_1 | tt | rise | 8.59e-17 | 916.8 | 920.8 | 0.44 |
| sg13g2_dfrbp_1 | tt | rise | 8.1e-19 | 1218.0 | 1218.0 | 0.01 |
| sg13g2_dfrbp_1 | tt | rise | 1.13e-19 | 1345.6 | 1343.3 | 0.17 |
| sg13g2_dfrbp_1 | tt | rise | 2.84e-20 | 1435.5 | 1431.4 | 0.28 |
| sg13g2_dfrbp_1 | tt | rise | 1.14e-20 | 1495.1 | 1489.8 | 0.35 |
| sg13g2_dfrbp_1 | tt | fall | 2.95e-15 | 704.2 | 706.1 | 0.26 |
| sg13g2_dfrbp_1 | tt | fall | 3.13e-17 | 999.3 | 1000.3 | 0.09 |
| sg13g2_dfrbp_1 | tt | fall | 1.64e-18 | 1191.3 | 1191.1 | 0.01 |
| sg13g2_dfrbp_1 | tt | fall | 1.12e-19 | 1366.4 | 1365.2 | 0.09 |
| sg13g2_dfrbp_1 | tt | fall | 2.84e-20 | 1455.5 | 1453.7 | 0.13 |
| sg13g2_dfrbp_1 | tt | fall | 1.14e-20 | 1515.2 | 1513.0 | 0.15 |
| sg13g2_dlhq_1 | tt | rise | 2.01e-14 | 411.4 | 412.5 | 0.26 |
| sg13g2_dlhq_1 | tt | rise | 1.13e-15 | 588.9 | 589.7 | 0.13 |
| sg13g2_dlhq_1 | tt | rise | 1.59e-17 | 853.1 | 853.1 | 0.01 |
| sg13g2_dlhq_1 | tt | rise | 2.24e-19 | 1116.7 | 1115.8 | 0.09 |
| sg13g2_dlhq_1 | tt | rise | 2.84e-20 | 1244.6 | 1243.2 | 0.12 |
| sg13g2_dlhq_1 | tt | rise | 1.14e-20 | 1301.4 | 1299.7 | 0.13 |
| sg13g2_dlhq_1 | tt | fall | 4.54e-14 | 353.2 | 350.9 | 0.67 |
| sg13g2_dlhq_1 | tt | fall | 7.52e-16 | 599.8 | 602.0 | 0.36 |
| sg13g2_dlhq_1 | tt | fall | 1.65e-17 | 835.1 | 835.8 | 0.08 |
| sg13g2_dlhq_1 | tt | fall | 4.68e-19 | 1055.4 | 1053.8 | 0.16 |
| sg13g2_dlhq_1 | tt | fall | 2.84e-20 | 1228.8 | 1225.3 | 0.29 |
| sg13g2_dlhq_1 | tt | fall | 1.14e-20 | 1285.5 | 1281.3 | 0.33 |

The worst error is 0.67 (sg13g2_dlhq_1, fall data), against a bound of 5.

## Quick-look pair

The cell's pair for a quick look is that of the edge with the larger window at its own long-offset clock-to-Q plus 10 tau.

| Cell | Corner | Edge | At (ps) | Window (s) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | fall | 806.7 | 1.25e-15 |
| sg13g2_dlhq_1 | tt | rise | 570.7 | 3.09e-15 |

![clock-to-Q against ln d](release2_c_fits.png)
