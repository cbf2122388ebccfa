# Release 2: tau and T0 three ways, and the handover into the slave loop

Made by `balancepoint release2c --jobs 6` at commit 8f92471, 2026-12-22 04:50 UTC. It covers 30 cell-corners: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 at tt, ss, ff, sf, fs.
The run took 82.9 minutes of wall time on 4 workers.

Every run is on the kit's cell netlist, as a copy with the master storage nodes as extra ports or, in the unseen-offset check, as it lies. The kit's cell netlist is its schematic, which carries no layout parasitics, so every figure here is a pre-layout figure and does not hold for the laid-out cells. On them the flip-flops resolve more slowly and setup, hold and pin capacitances differ, so an MTBF from these figures is optimistic for a laid-out synchroniser. This was found in runs of the extracted cells made outside this project's benches. None of our runs simulates a laid-out cell, and no figure of one is given here.

tau_a is the hand estimate and tau_b the linearised cell at its balance point, from release 2 (a)(b) at the same corner (reports/release2_ab.md). tau_c is fitted on transient bisections of each data edge (method (c)); a flip-flop's slave loop gets its tau_c, tau_s, from the handover bench. tau_b and tau_c are taken with 1 fF on every output; tau_a has no load term.

Every run but those of the fine-setting comparison uses a 1 ps step limit, reltol 0.0001, 1 fF on every output and linear clock and data ramps of 18.6 ps from 20% to 80% of VDD. The master bench holds the clock at its closed level to each run's stop time, bisects 45 times from a 200 ps bracket placed by a pilot, and fits clock-to-Q = a - tau ln d from the start of the regenerative region down to 1e4 final brackets. T0 = 2 exp(a / tau).

The handover bench lets the clock fall back at t_high after the clock edge, where t_high is the long-offset clock-to-Q plus 11.5 and plus 15 tau of the master fit of the same data edge. Its runs are classified on the slave pair and bisected from a bracket 100 master windows wide around the master's metastable offset; 16 runs at evenly spaced ln d, down to 100 final brackets, then fill the slave segment: the runs whose master had not resolved before the edge and whose slave pair resolves after it. They lie on the capturing side where Q times the slave, and on the failing side where Q with the slave at its saddle already sits at the new data's rail (falling data in the flip-flops), because only there does Q move. Clock-to-Q is the slave pair's 80% crossing plus Q's lead on it at the deepest run. Each segment is fitted from the first run from which the slope to its end lies within 1% of the deep slope, and the two benches of an edge share one tau_s with an intercept a_s each. T0_s = 2 exp((a_s - t_high) / tau_s) is the window just after the edge, and K = T0_s / W_m(t_high), where W_m(t_high) is the master's window measured on its own runs, where the master pair's 80% separation comes at t_high, so that W(t) = K W_m(t_high) exp(-(t - t_high) / tau_s). The handover section also gives K against the published pair, T0_s / (T0 exp(-t_high / tau)), which is the one to multiply by that pair. K must agree at the two edge times within 10%, and tau_s within 2% of tau_b of the slave loop at its saddle with 1 fF on every output.

Of the 40 data edges with a handover at both edge times, K at the later edge time is larger on 34 and smaller on 6. K against the published pair is larger at the later edge time on 37 of them. The table gives T0_s and K of the edge time with the larger K, whichever that is, and the library takes K against the published pair and t_high from that same bench. On 5 of the edges that bench has the smaller of the two K against the published pair. Where K is larger at the later edge time, a design whose high time is longer can see a larger K than the one given, and K beyond the later edge time is not measured (doc/design_review.rst, J2). Rows J3, J5 and J6 there are not fixed either.

## The table

A cell is published at a corner only when both data edges have a master pair that passes the unseen-offset check (5% or 2 ps at the worst point) and, for a flip-flop, both data edges have a handover that passes its checks. The rows of a cell-corner left out are marked and listed below with the reason.

| Cell | Corner | Loop | Edge | tau_a (ps) | tau_b (ps) | tau_c (ps) | T0 (ps) | Worst unseen (%) | tau_s (ps) | K | t_high (ps) | Published |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | master | rise | 48.62 | 65.17 | 63.70 | 320.7 | 0.44 | 88.64 | 0.545 | 912, 1135 | yes |
| sg13g2_dfrbp_1 | tt | slave | rise | 41.85 | 86.37 | 88.64 | 4.285e-06 | - | 88.64 | 0.545 | 912, 1135 | yes |
| sg13g2_dfrbp_1 | tt | master | fall | 48.62 | 65.17 | 64.67 | 326.1 | 0.25 | 86.96 | 0.383 | 903, 1129 | yes |
| sg13g2_dfrbp_1 | tt | slave | fall | 41.85 | 86.37 | 86.96 | 4.208e-06 | - | 86.96 | 0.383 | 903, 1129 | yes |
| sg13g2_dfrbp_2 | tt | master | rise | 51.78 | 66.41 | 64.83 | 544 | 0.53 | 105.81 | 0.874 | 966, 1193 | yes |
| sg13g2_dfrbp_2 | tt | slave | rise | 46.07 | 102.34 | 105.81 | 3.883e-06 | - | 105.81 | 0.874 | 966, 1193 | yes |
| sg13g2_dfrbp_2 | tt | master | fall | 51.78 | 66.41 | 65.55 | 509.5 | 0.63 | 104.04 | 0.342 | 942, 1171 | yes |
| sg13g2_dfrbp_2 | tt | slave | fall | 46.07 | 102.34 | 104.04 | 7.985e-05 | - | 104.04 | 0.342 | 942, 1171 | yes |
| sg13g2_dfrbpq_1 | tt | master | rise | 43.64 | 62.86 | 61.46 | 243.7 | 0.68 | 66.10 | 0.592 | 853, 1069 | yes |
| sg13g2_dfrbpq_1 | tt | slave | rise | 34.87 | 65.37 | 66.10 | 6.916e-06 | - | 66.10 | 0.592 | 853, 1069 | yes |
| sg13g2_dfrbpq_1 | tt | master | fall | 43.64 | 62.86 | 62.83 | 252.7 | 0.07 | 65.38 | 0.468 | 864, 1084 | yes |
| sg13g2_dfrbpq_1 | tt | slave | fall | 34.87 | 65.37 | 65.38 | 6.198e-06 | - | 65.38 | 0.468 | 864, 1084 | yes |
| sg13g2_sdfrbp_1 | tt | master | rise | 48.05 | 64.97 | 63.73 | 328.8 | 0.41 | 86.05 | 0.696 | 913, 1136 | yes |
| sg13g2_sdfrbp_1 | tt | slave | rise | 41.09 | 83.63 | 86.05 | 5.009e-06 | - | 86.05 | 0.696 | 913, 1136 | yes |
| sg13g2_sdfrbp_1 | tt | master | fall | 48.05 | 64.97 | 64.56 | 342.1 | 0.26 | 83.57 | 0.495 | 902, 1128 | yes |
| sg13g2_sdfrbp_1 | tt | slave | fall | 41.09 | 83.63 | 83.57 | 5.319e-06 | - | 83.57 | 0.495 | 902, 1128 | yes |
| sg13g2_dlhq_1 | tt | master | rise | 30.63 | 62.12 | 61.67 | 32.33 | 0.29 | - | - | - | yes |
| sg13g2_dlhq_1 | tt | master | fall | 30.63 | 62.12 | 61.06 | 29.34 | 0.61 | - | - | - | yes |
| sg13g2_dllrq_1 | tt | master | rise | 33.21 | 66.64 | 65.87 | 61.4 | 0.67 | - | - | - | yes |
| sg13g2_dllrq_1 | tt | master | fall | 33.21 | 66.64 | 65.84 | 18.8 | 0.44 | - | - | - | yes |
| sg13g2_dfrbp_1 | ss | master | rise | 90.74 | 118.75 | 115.53 | 408 | 0.64 | 169.91 | 0.445 | 1610, 2015 | no |
| sg13g2_dfrbp_1 | ss | slave | rise | 79.96 | 166.07 | 169.91 | 6.212e-06 | - | 169.91 | 0.445 | 1610, 2015 | no |
| sg13g2_dfrbp_1 | ss | master | fall | 90.74 | 118.75 | 118.02 | 412.5 | 0.25 | 166.23 | 0.353 | 1611, 2024 | no |
| sg13g2_dfrbp_1 | ss | slave | fall | 79.96 | 166.07 | 166.23 | 6.244e-06 | - | 166.23 | 0.353 | 1611, 2024 | no |
| sg13g2_dfrbp_2 | ss | master | rise | 96.35 | 120.56 | 117.48 | 620.7 | 0.56 | 201.33 | 0.75 | 1696, 2107 | yes |
| sg13g2_dfrbp_2 | ss | slave | rise | 87.62 | 197.55 | 201.33 | 6.137e-06 | - | 201.33 | 0.75 | 1696, 2107 | yes |
| sg13g2_dfrbp_2 | ss | master | fall | 96.35 | 120.56 | 119.30 | 566.2 | 0.38 | 198.47 | 0.319 | 1669, 2086 | yes |
| sg13g2_dfrbp_2 | ss | slave | fall | 87.62 | 197.55 | 198.47 | 4.042e-06 | - | 198.47 | 0.319 | 1669, 2086 | yes |
| sg13g2_dfrbpq_1 | ss | master | rise | 81.70 | 115.29 | 112.82 | 308.2 | 0.58 | 126.49 | 0.501 | 1529, 1924 | yes |
| sg13g2_dfrbpq_1 | ss | slave | rise | 67.06 | 125.27 | 126.49 | 9.274e-06 | - | 126.49 | 0.501 | 1529, 1924 | yes |
| sg13g2_dfrbpq_1 | ss | master | fall | 81.70 | 115.29 | 114.94 | 345.3 | 0.05 | 125.72 | 0.421 | 1546, 1949 | yes |
| sg13g2_dfrbpq_1 | ss | slave | fall | 67.06 | 125.27 | 125.72 | 9.08e-06 | - | 125.72 | 0.421 | 1546, 1949 | yes |
| sg13g2_sdfrbp_1 | ss | master | rise | 89.70 | 118.46 | 115.83 | 420.9 | 0.64 | 163.80 | 0.624 | 1616, 2021 | no |
| sg13g2_sdfrbp_1 | ss | slave | rise | 78.54 | 160.77 | 163.80 | 7.84e-06 | - | 163.80 | 0.624 | 1616, 2021 | no |
| sg13g2_sdfrbp_1 | ss | master | fall | 89.70 | 118.46 | 117.68 | 425.5 | 0.21 | 159.35 | 0.477 | 1607, 2019 | no |
| sg13g2_sdfrbp_1 | ss | slave | fall | 78.54 | 160.77 | 159.35 | 8.447e-06 | - | 159.35 | 0.477 | 1607, 2019 | no |
| sg13g2_dlhq_1 | ss | master | rise | 57.69 | 116.70 | 116.92 | 36.82 | 0.35 | - | - | - | yes |
| sg13g2_dlhq_1 | ss | master | fall | 57.69 | 116.70 | 116.96 | 36.21 | 0.39 | - | - | - | yes |
| sg13g2_dllrq_1 | ss | master | rise | 62.76 | 124.56 | 124.36 | 62.18 | 0.58 | - | - | - | yes |
| sg13g2_dllrq_1 | ss | master | fall | 62.76 | 124.56 | 124.99 | 24.67 | 0.55 | - | - | - | yes |
| sg13g2_dfrbp_1 | ff | master | rise | 26.81 | 37.91 | 36.69 | 274.5 | 0.69 | 48.74 | 0.435 | 541, 669 | yes |
| sg13g2_dfrbp_1 | ff | slave | rise | 22.54 | 46.47 | 48.74 | 2.73e-06 | - | 48.74 | 0.435 | 541, 669 | yes |
| sg13g2_dfrbp_1 | ff | master | fall | 26.81 | 37.91 | 37.32 | 311.4 | 0.40 | 47.39 | 0.355 | 538, 669 | yes |
| sg13g2_dfrbp_1 | ff | slave | fall | 22.54 | 46.47 | 47.39 | 2.621e-06 | - | 47.39 | 0.355 | 538, 669 | yes |
| sg13g2_dfrbp_2 | ff | master | rise | 28.62 | 38.89 | 37.55 | 502.1 | 0.72 | 57.95 | 0.78 | 578, 709 | yes |
| sg13g2_dfrbp_2 | ff | slave | rise | 24.91 | 54.51 | 57.95 | 2.65e-06 | - | 57.95 | 0.78 | 578, 709 | yes |
| sg13g2_dfrbp_2 | ff | master | fall | 28.62 | 38.89 | 38.34 | 414.2 | 0.50 | 56.95 | 0.325 | 570, 704 | yes |
| sg13g2_dfrbp_2 | ff | slave | fall | 24.91 | 54.51 | 56.95 | 4.33e-05 | - | 56.95 | 0.325 | 570, 704 | yes |
| sg13g2_dfrbpq_1 | ff | master | rise | 24.01 | 36.14 | 35.36 | 185.7 | 0.49 | 35.90 | 0.483 | 505, 629 | yes |
| sg13g2_dfrbpq_1 | ff | slave | rise | 18.69 | 35.46 | 35.90 | 0.0001192 | - | 35.90 | 0.483 | 505, 629 | yes |
| sg13g2_dfrbpq_1 | ff | master | fall | 24.01 | 36.14 | 35.99 | 196.5 | 0.13 | 35.65 | 0.429 | 510, 636 | yes |
| sg13g2_dfrbpq_1 | ff | slave | fall | 18.69 | 35.46 | 35.65 | 3.73e-06 | - | 35.65 | 0.429 | 510, 636 | yes |
| sg13g2_sdfrbp_1 | ff | master | rise | 26.49 | 37.76 | 36.63 | 289.7 | 0.72 | 47.33 | 0.536 | 540, 669 | yes |
| sg13g2_sdfrbp_1 | ff | slave | rise | 22.12 | 45.05 | 47.33 | 3.117e-06 | - | 47.33 | 0.536 | 540, 669 | yes |
| sg13g2_sdfrbp_1 | ff | master | fall | 26.49 | 37.76 | 37.29 | 266.5 | 0.39 | 46.10 | 0.434 | 538, 668 | yes |
| sg13g2_sdfrbp_1 | ff | slave | fall | 22.12 | 45.05 | 46.10 | 3.048e-06 | - | 46.10 | 0.434 | 538, 668 | yes |
| sg13g2_dlhq_1 | ff | master | rise | 16.71 | 34.14 | 33.26 | 30.71 | 0.07 | - | - | - | yes |
| sg13g2_dlhq_1 | ff | master | fall | 16.71 | 34.14 | 33.00 | 34.81 | 0.31 | - | - | - | yes |
| sg13g2_dllrq_1 | ff | master | rise | 18.12 | 37.16 | 36.27 | 65.97 | 0.05 | - | - | - | yes |
| sg13g2_dllrq_1 | ff | master | fall | 18.12 | 37.16 | 36.17 | 17.93 | 0.14 | - | - | - | yes |
| sg13g2_dfrbp_1 | sf | master | rise | 47.64 | 63.79 | 61.54 | 344.9 | 0.53 | 86.83 | 0.371 | 883, 1098 | yes |
| sg13g2_dfrbp_1 | sf | slave | rise | 40.89 | 85.05 | 86.83 | 3.841e-06 | - | 86.83 | 0.371 | 883, 1098 | yes |
| sg13g2_dfrbp_1 | sf | master | fall | 47.64 | 63.79 | 62.90 | 387 | 0.34 | 85.09 | 0.342 | 884, 1104 | yes |
| sg13g2_dfrbp_1 | sf | slave | fall | 40.89 | 85.05 | 85.09 | 3.603e-06 | - | 85.09 | 0.342 | 884, 1104 | yes |
| sg13g2_dfrbp_2 | sf | master | rise | 50.76 | 65.03 | 62.77 | 591.5 | 0.51 | 103.66 | 0.675 | 937, 1157 | yes |
| sg13g2_dfrbp_2 | sf | slave | rise | 45.02 | 101.32 | 103.66 | 3.831e-06 | - | 103.66 | 0.675 | 937, 1157 | yes |
| sg13g2_dfrbp_2 | sf | master | fall | 50.76 | 65.03 | 63.86 | 573.1 | 0.35 | 101.66 | 0.312 | 924, 1147 | yes |
| sg13g2_dfrbp_2 | sf | slave | fall | 45.02 | 101.32 | 101.66 | 6.748e-05 | - | 101.66 | 0.312 | 924, 1147 | yes |
| sg13g2_dfrbpq_1 | sf | master | rise | 42.74 | 61.48 | 59.65 | 250.7 | 0.52 | 63.83 | 0.438 | 831, 1040 | yes |
| sg13g2_dfrbpq_1 | sf | slave | rise | 34.07 | 64.02 | 63.83 | 6.182e-06 | - | 63.83 | 0.438 | 831, 1040 | yes |
| sg13g2_dfrbpq_1 | sf | master | fall | 42.74 | 61.48 | 61.06 | 312.2 | 0.05 | 63.96 | 0.415 | 844, 1058 | yes |
| sg13g2_dfrbpq_1 | sf | slave | fall | 34.07 | 64.02 | 63.96 | 5.497e-06 | - | 63.96 | 0.415 | 844, 1058 | yes |
| sg13g2_sdfrbp_1 | sf | master | rise | 47.08 | 63.60 | 61.49 | 365.8 | 0.62 | 84.53 | 0.494 | 884, 1099 | yes |
| sg13g2_sdfrbp_1 | sf | slave | rise | 40.15 | 82.38 | 84.53 | 4.754e-06 | - | 84.53 | 0.494 | 884, 1099 | yes |
| sg13g2_sdfrbp_1 | sf | master | fall | 47.08 | 63.60 | 62.74 | 399.8 | 0.31 | 82.71 | 0.428 | 882, 1102 | yes |
| sg13g2_sdfrbp_1 | sf | slave | fall | 40.15 | 82.38 | 82.71 | 4.453e-06 | - | 82.71 | 0.428 | 882, 1102 | yes |
| sg13g2_dlhq_1 | sf | master | rise | 30.11 | 61.10 | 60.71 | 29.23 | 0.41 | - | - | - | yes |
| sg13g2_dlhq_1 | sf | master | fall | 30.11 | 61.10 | 60.52 | 33.24 | 0.44 | - | - | - | yes |
| sg13g2_dllrq_1 | sf | master | rise | 32.63 | 65.65 | 64.90 | 64.59 | 1.11 | - | - | - | yes |
| sg13g2_dllrq_1 | sf | master | fall | 32.63 | 65.65 | 65.46 | 19.72 | 0.31 | - | - | - | yes |
| sg13g2_dfrbp_1 | fs | master | rise | 49.27 | 69.18 | 68.43 | 254.6 | 0.46 | 89.84 | 0.725 | 969, 1209 | yes |
| sg13g2_dfrbp_1 | fs | slave | rise | 42.62 | 86.87 | 89.84 | 4.657e-06 | - | 89.84 | 0.725 | 969, 1209 | yes |
| sg13g2_dfrbp_1 | fs | master | fall | 49.27 | 69.18 | 69.03 | 236.3 | 0.50 | 87.69 | 0.451 | 953, 1195 | yes |
| sg13g2_dfrbp_1 | fs | slave | fall | 42.62 | 86.87 | 87.69 | 5.381e-06 | - | 87.69 | 0.451 | 953, 1195 | yes |
| sg13g2_dfrbp_2 | fs | master | rise | 52.48 | 71.06 | 70.19 | 403.8 | 0.48 | 106.88 | 1.21 | 1032, 1278 | yes |
| sg13g2_dfrbp_2 | fs | slave | rise | 46.91 | 102.62 | 106.88 | 4.548e-06 | - | 106.88 | 1.21 | 1032, 1278 | yes |
| sg13g2_dfrbp_2 | fs | master | fall | 52.48 | 71.06 | 70.83 | 354.9 | 0.86 | 105.13 | 0.47 | 1002, 1250 | yes |
| sg13g2_dfrbp_2 | fs | slave | fall | 46.91 | 102.62 | 105.13 | 3.673e-06 | - | 105.13 | 0.47 | 1002, 1250 | yes |
| sg13g2_dfrbpq_1 | fs | master | rise | 44.20 | 65.84 | 65.27 | 206.8 | 0.48 | 67.17 | 0.754 | 899, 1127 | no |
| sg13g2_dfrbpq_1 | fs | slave | rise | 35.54 | 66.11 | 67.17 | 0.0002156 | - | 67.17 | 0.754 | 899, 1127 | no |
| sg13g2_dfrbpq_1 | fs | master | fall | 44.20 | 65.84 | 66.15 | 190.7 | 0.20 | 66.50 | 0.49 | 903, 1134 | no |
| sg13g2_dfrbpq_1 | fs | slave | fall | 35.54 | 66.11 | 66.50 | 6.753e-06 | - | 66.50 | 0.49 | 903, 1134 | no |
| sg13g2_sdfrbp_1 | fs | master | rise | 48.69 | 68.88 | 67.77 | 292.1 | 0.75 | 86.81 | 0.925 | 962, 1200 | yes |
| sg13g2_sdfrbp_1 | fs | slave | rise | 41.85 | 84.16 | 86.81 | 0.0001877 | - | 86.81 | 0.925 | 962, 1200 | yes |
| sg13g2_sdfrbp_1 | fs | master | fall | 48.69 | 68.88 | 69.00 | 255.5 | 0.35 | 85.28 | 0.536 | 953, 1195 | yes |
| sg13g2_sdfrbp_1 | fs | slave | fall | 41.85 | 84.16 | 85.28 | 6.012e-06 | - | 85.28 | 0.536 | 953, 1195 | yes |
| sg13g2_dlhq_1 | fs | master | rise | 31.08 | 62.96 | 62.52 | 35.21 | 0.12 | - | - | - | yes |
| sg13g2_dlhq_1 | fs | master | fall | 31.08 | 62.96 | 61.93 | 29.29 | 0.38 | - | - | - | yes |
| sg13g2_dllrq_1 | fs | master | rise | 33.71 | 67.60 | 66.88 | 58.69 | 0.49 | - | - | - | yes |
| sg13g2_dllrq_1 | fs | master | fall | 33.71 | 67.60 | 67.01 | 19.07 | 0.31 | - | - | - | yes |

For the 14 data edges that Q could time (The two timings gives their slopes) but that the master fit and the unseen-offset check both time by the pair plus the master-to-Q delay, because Q does not cross its level at every point (sg13g2_dlhq_1 rise at tt, ss, ff, sf, fs and fall at ss, sf; sg13g2_dllrq_1 rise at tt, ss, ff, sf, fs and fall at ss, sf), the worst unseen figure is that of the pair's timing, not of Q's own crossing.

## Left out

3 of 30 cell-corners are left out whole:

* sg13g2_dfrbp_1 at ss: K differs by 12.6% between the edge times on rise data, over 10%.
* sg13g2_sdfrbp_1 at ss: K differs by 10.4% between the edge times on rise data, over 10%.
* sg13g2_dfrbpq_1 at fs: K differs by 10.3% between the edge times on rise data, over 10%.

## Range of tau_c over corners

| Cell | Loop | Least tau_c (ps) | Greatest tau_c (ps) |
|---|---|---|---|
| sg13g2_dfrbp_1 | master | 36.69 (ff, rise) | 118.02 (ss, fall) |
| sg13g2_dfrbp_1 | slave | 47.39 (ff, fall) | 169.91 (ss, rise) |
| sg13g2_dfrbp_2 | master | 37.55 (ff, rise) | 119.30 (ss, fall) |
| sg13g2_dfrbp_2 | slave | 56.95 (ff, fall) | 201.33 (ss, rise) |
| sg13g2_dfrbpq_1 | master | 35.36 (ff, rise) | 114.94 (ss, fall) |
| sg13g2_dfrbpq_1 | slave | 35.65 (ff, fall) | 126.49 (ss, rise) |
| sg13g2_sdfrbp_1 | master | 36.63 (ff, rise) | 117.68 (ss, fall) |
| sg13g2_sdfrbp_1 | slave | 46.10 (ff, fall) | 163.80 (ss, rise) |
| sg13g2_dlhq_1 | master | 33.00 (ff, fall) | 116.96 (ss, fall) |
| sg13g2_dllrq_1 | master | 36.17 (ff, fall) | 124.99 (ss, fall) |

## Master fits

Timing is Q's last crossing of its level where Q can time the edge and crosses that level at every fitted point, otherwise the master pair's 80% separation plus the master-to-Q delay (R1 of doc/design_review.rst).

| Cell | Corner | Edge | Timing | Points | d from (s) | d to (s) | Residual rms (ps) | Residual max (ps) | Long-offset clock-to-Q (ps) | Runs | Bisection (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | Q | 12 | 5.23e-13 | 7.86e-20 | 3.50 | 8.07 | 179.2 | 47 | 112 |
| sg13g2_dfrbp_1 | tt | fall | pair + delay | 13 | 3.35e-11 | 4.03e-19 | 1.66 | 3.14 | 159.4 | 47 | 110 |
| sg13g2_dfrbp_2 | tt | rise | Q | 11 | 5.21e-13 | 7.46e-20 | 3.80 | 8.47 | 220.7 | 47 | 106 |
| sg13g2_dfrbp_2 | tt | fall | pair + delay | 11 | 3.36e-11 | 1.87e-19 | 2.55 | 4.09 | 187.8 | 47 | 105 |
| sg13g2_dfrbpq_1 | tt | rise | Q | 12 | 5.23e-13 | 4.23e-19 | 2.70 | 6.23 | 146.7 | 47 | 100 |
| sg13g2_dfrbpq_1 | tt | fall | pair + delay | 13 | 3.33e-11 | 1.42e-19 | 2.14 | 6.35 | 141.8 | 47 | 102 |
| sg13g2_sdfrbp_1 | tt | rise | Q | 17 | 5.25e-13 | 7.19e-20 | 3.00 | 8.49 | 180.1 | 47 | 163 |
| sg13g2_sdfrbp_1 | tt | fall | pair + delay | 15 | 3.36e-11 | 1.19e-19 | 1.54 | 3.20 | 159.7 | 47 | 170 |
| sg13g2_dlhq_1 | tt | rise | pair + delay | 12 | 8.34e-12 | 6.88e-20 | 1.26 | 3.45 | -46.1 | 47 | 59 |
| sg13g2_dlhq_1 | tt | fall | Q | 12 | 2.23e-13 | 8.57e-20 | 3.35 | 8.75 | -25.1 | 47 | 57 |
| sg13g2_dllrq_1 | tt | rise | pair + delay | 17 | 3.33e-11 | 1.38e-19 | 3.18 | 8.50 | -13.5 | 47 | 62 |
| sg13g2_dllrq_1 | tt | fall | Q | 14 | 5.87e-13 | 9.08e-20 | 2.26 | 5.70 | -61.1 | 47 | 58 |
| sg13g2_dfrbp_1 | ss | rise | Q | 15 | 2.08e-12 | 2.28e-19 | 6.48 | 16.76 | 281.7 | 47 | 168 |
| sg13g2_dfrbp_1 | ss | fall | pair + delay | 20 | 3.35e-11 | 5.7e-20 | 2.71 | 7.43 | 253.2 | 47 | 172 |
| sg13g2_dfrbp_2 | ss | rise | Q | 16 | 2.09e-12 | 1.41e-19 | 6.92 | 18.65 | 344.8 | 47 | 181 |
| sg13g2_dfrbp_2 | ss | fall | pair + delay | 14 | 3.31e-11 | 2.05e-19 | 4.14 | 8.62 | 296.8 | 47 | 160 |
| sg13g2_dfrbpq_1 | ss | rise | Q | 11 | 2.09e-12 | 6.21e-20 | 6.91 | 15.92 | 231.6 | 47 | 160 |
| sg13g2_dfrbpq_1 | ss | fall | pair + delay | 16 | 3.36e-11 | 9.8e-20 | 1.76 | 5.34 | 224.6 | 47 | 163 |
| sg13g2_sdfrbp_1 | ss | rise | Q | 12 | 2.08e-12 | 8.24e-20 | 6.84 | 15.73 | 283.5 | 47 | 236 |
| sg13g2_sdfrbp_1 | ss | fall | pair + delay | 19 | 3.36e-11 | 1.99e-19 | 2.54 | 6.89 | 253.4 | 47 | 220 |
| sg13g2_dlhq_1 | ss | rise | pair + delay | 14 | 8.33e-12 | 1.49e-19 | 2.72 | 6.61 | -1.2 | 47 | 90 |
| sg13g2_dlhq_1 | ss | fall | pair + delay | 12 | 1.95e-12 | 9.26e-20 | 3.55 | 9.64 | 32.9 | 47 | 93 |
| sg13g2_dllrq_1 | ss | rise | pair + delay | 14 | 8.33e-12 | 8.48e-20 | 5.73 | 15.28 | 52.8 | 47 | 95 |
| sg13g2_dllrq_1 | ss | fall | pair + delay | 18 | 8.49e-12 | 5.78e-20 | 4.12 | 14.30 | -22.2 | 47 | 94 |
| sg13g2_dfrbp_1 | ff | rise | Q | 9 | 1.29e-13 | 4e-19 | 1.77 | 3.28 | 118.6 | 47 | 89 |
| sg13g2_dfrbp_1 | ff | fall | pair + delay | 10 | 3.36e-11 | 1.54e-18 | 1.19 | 2.51 | 108.7 | 47 | 87 |
| sg13g2_dfrbp_2 | ff | rise | Q | 11 | 1.28e-13 | 4.12e-19 | 1.80 | 3.98 | 145.9 | 47 | 93 |
| sg13g2_dfrbp_2 | ff | fall | pair + delay | 16 | 8.2e-12 | 6.64e-20 | 1.87 | 3.39 | 128.7 | 47 | 100 |
| sg13g2_dfrbpq_1 | ff | rise | Q | 12 | 1.27e-13 | 1.15e-19 | 1.59 | 3.66 | 98.1 | 47 | 87 |
| sg13g2_dfrbpq_1 | ff | fall | pair + delay | 14 | 3.3e-11 | 2.23e-19 | 0.77 | 2.34 | 96.6 | 47 | 79 |
| sg13g2_sdfrbp_1 | ff | rise | Q | 10 | 1.32e-13 | 7.8e-19 | 1.56 | 3.17 | 119.2 | 47 | 114 |
| sg13g2_sdfrbp_1 | ff | fall | pair + delay | 13 | 3.31e-11 | 2.15e-19 | 1.21 | 2.99 | 108.9 | 47 | 116 |
| sg13g2_dlhq_1 | ff | rise | pair + delay | 11 | 8.33e-12 | 1.14e-19 | 0.84 | 2.30 | -74.1 | 47 | 40 |
| sg13g2_dlhq_1 | ff | fall | Q | 8 | 1.03e-13 | 2.18e-19 | 0.97 | 2.05 | -60.9 | 47 | 36 |
| sg13g2_dllrq_1 | ff | rise | pair + delay | 13 | 8.33e-12 | 8.2e-20 | 0.30 | 0.71 | -50.6 | 47 | 45 |
| sg13g2_dllrq_1 | ff | fall | Q | 18 | 4.88e-13 | 1.17e-19 | 0.40 | 1.50 | -84.0 | 47 | 47 |
| sg13g2_dfrbp_1 | sf | rise | Q | 13 | 5.18e-13 | 9.86e-20 | 3.50 | 8.33 | 175.3 | 47 | 90 |
| sg13g2_dfrbp_1 | sf | fall | pair + delay | 14 | 8.36e-12 | 2.08e-19 | 1.28 | 2.49 | 160.4 | 47 | 103 |
| sg13g2_dfrbp_2 | sf | rise | Q | 13 | 5.21e-13 | 6.71e-20 | 3.60 | 8.18 | 215.1 | 47 | 112 |
| sg13g2_dfrbp_2 | sf | fall | pair + delay | 11 | 3.35e-11 | 3.86e-19 | 2.68 | 5.40 | 189.1 | 47 | 97 |
| sg13g2_dfrbpq_1 | sf | rise | Q | 12 | 5.17e-13 | 6.5e-20 | 3.19 | 7.24 | 145.0 | 47 | 97 |
| sg13g2_dfrbpq_1 | sf | fall | pair + delay | 16 | 8.25e-12 | 7.49e-20 | 0.49 | 1.26 | 142.1 | 47 | 100 |
| sg13g2_sdfrbp_1 | sf | rise | Q | 13 | 5.18e-13 | 2.3e-19 | 3.16 | 7.37 | 176.4 | 47 | 151 |
| sg13g2_sdfrbp_1 | sf | fall | pair + delay | 12 | 8.42e-12 | 1.14e-19 | 1.44 | 2.51 | 160.6 | 47 | 152 |
| sg13g2_dlhq_1 | sf | rise | pair + delay | 15 | 8.34e-12 | 7.53e-20 | 1.75 | 5.28 | -49.9 | 47 | 46 |
| sg13g2_dlhq_1 | sf | fall | pair + delay | 11 | 1.82e-12 | 1.54e-18 | 1.48 | 3.50 | -29.0 | 47 | 45 |
| sg13g2_dllrq_1 | sf | rise | pair + delay | 18 | 3.33e-11 | 1.28e-19 | 4.27 | 12.29 | -12.9 | 47 | 62 |
| sg13g2_dllrq_1 | sf | fall | pair + delay | 11 | 2.23e-12 | 3.79e-19 | 0.97 | 2.44 | -61.5 | 47 | 56 |
| sg13g2_dfrbp_1 | fs | rise | Q | 15 | 5.24e-13 | 9.34e-20 | 3.38 | 8.84 | 182.2 | 47 | 119 |
| sg13g2_dfrbp_1 | fs | fall | pair + delay | 11 | 3.33e-11 | 3.03e-18 | 1.50 | 2.98 | 159.3 | 47 | 109 |
| sg13g2_dfrbp_2 | fs | rise | Q | 13 | 5.18e-13 | 8.7e-20 | 3.84 | 9.29 | 224.7 | 47 | 117 |
| sg13g2_dfrbp_2 | fs | fall | pair + delay | 18 | 3.35e-11 | 1.87e-19 | 3.64 | 8.86 | 187.6 | 47 | 123 |
| sg13g2_dfrbpq_1 | fs | rise | Q | 10 | 5.17e-13 | 1.4e-19 | 2.82 | 6.04 | 148.2 | 47 | 107 |
| sg13g2_dfrbpq_1 | fs | fall | pair + delay | 14 | 3.33e-11 | 5.98e-20 | 1.65 | 4.78 | 142.2 | 47 | 111 |
| sg13g2_sdfrbp_1 | fs | rise | Q | 8 | 5.16e-13 | 3e-18 | 2.79 | 5.12 | 183.0 | 47 | 168 |
| sg13g2_sdfrbp_1 | fs | fall | pair + delay | 18 | 3.36e-11 | 5.79e-20 | 1.50 | 2.39 | 159.7 | 47 | 175 |
| sg13g2_dlhq_1 | fs | rise | pair + delay | 13 | 8.33e-12 | 9.22e-20 | 0.61 | 1.84 | -42.9 | 47 | 51 |
| sg13g2_dlhq_1 | fs | fall | Q | 14 | 1.58e-13 | 8.66e-20 | 2.53 | 6.75 | -22.3 | 47 | 53 |
| sg13g2_dllrq_1 | fs | rise | pair + delay | 15 | 3.33e-11 | 1.06e-19 | 2.09 | 4.82 | -13.5 | 47 | 74 |
| sg13g2_dllrq_1 | fs | fall | Q | 10 | 3.22e-13 | 7.86e-20 | 1.06 | 2.47 | -60.4 | 47 | 69 |

## Stop times

The latest stop of any master run, counted from the clock edge's 50% point. Each run's stop grows with the depth of its bracket from the pilot's slope.

| Corner | Latest stop (ns) |
|---|---|
| tt | 3.16 |
| ss | 5.68 |
| ff | 2.14 |
| sf | 3.06 |
| fs | 3.63 |

## Handover

tau_s is fitted on both edge times of a data edge together; the deep slope is that of each bench's five deepest runs alone.

| Cell | Corner | Edge | t_high (ps) | tau_s (ps) | Deep slope (ps) | K | K against the published pair | T0_s (s) | Fitted runs | Fill-in runs | K spread (%) | tau_b slave (ps) | tau_s error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 912 | 88.64 | 87.67 | 0.505 | 0.616 | 1.2e-16 | 11 | 16 | 7.9 | 87.49 | +1.32 |
| sg13g2_dfrbp_1 | tt | rise | 1135 | 88.64 | 88.24 | 0.545 | 0.727 | 4.28e-18 | 10 | 16 | 7.9 | 87.49 | +1.32 |
| sg13g2_dfrbp_1 | tt | fall | 903 | 86.96 | 87.88 | 0.358 | 0.455 | 1.28e-16 | 12 | 16 | 6.8 | 87.49 | -0.60 |
| sg13g2_dfrbp_1 | tt | fall | 1129 | 86.96 | 87.27 | 0.383 | 0.496 | 4.21e-18 | 11 | 16 | 6.8 | 87.49 | -0.60 |
| sg13g2_dfrbp_2 | tt | rise | 966 | 105.81 | 104.61 | 0.818 | 0.603 | 1.1e-16 | 11 | 16 | 6.8 | 104.42 | +1.33 |
| sg13g2_dfrbp_2 | tt | rise | 1193 | 105.81 | 105.56 | 0.874 | 0.702 | 3.88e-18 | 9 | 16 | 6.8 | 104.42 | +1.33 |
| sg13g2_dfrbp_2 | tt | fall | 942 | 104.04 | 104.98 | 0.342 | 0.272 | 7.99e-17 | 9 | 16 | 1.3 | 104.42 | -0.37 |
| sg13g2_dfrbp_2 | tt | fall | 1171 | 104.04 | 103.65 | 0.338 | 0.28 | 2.49e-18 | 7 | 16 | 1.3 | 104.42 | -0.37 |
| sg13g2_dfrbpq_1 | tt | rise | 853 | 66.10 | 66.09 | 0.572 | 0.888 | 2.02e-16 | 16 | 16 | 3.5 | 65.77 | +0.50 |
| sg13g2_dfrbpq_1 | tt | rise | 1069 | 66.10 | 65.96 | 0.592 | 1.01 | 6.92e-18 | 16 | 16 | 3.5 | 65.77 | +0.50 |
| sg13g2_dfrbpq_1 | tt | fall | 864 | 65.38 | 65.94 | 0.464 | 0.767 | 2.06e-16 | 15 | 16 | 0.7 | 65.77 | -0.59 |
| sg13g2_dfrbpq_1 | tt | fall | 1084 | 65.38 | 66.42 | 0.468 | 0.766 | 6.2e-18 | 11 | 16 | 0.7 | 65.77 | -0.59 |
| sg13g2_sdfrbp_1 | tt | rise | 913 | 86.05 | 85.23 | 0.649 | 0.726 | 1.43e-16 | 12 | 16 | 7.2 | 84.80 | +1.47 |
| sg13g2_sdfrbp_1 | tt | rise | 1136 | 86.05 | 85.40 | 0.696 | 0.84 | 5.01e-18 | 9 | 16 | 7.2 | 84.80 | +1.47 |
| sg13g2_sdfrbp_1 | tt | fall | 902 | 83.57 | 84.16 | 0.474 | 0.568 | 1.66e-16 | 14 | 16 | 4.5 | 84.80 | -1.46 |
| sg13g2_sdfrbp_1 | tt | fall | 1128 | 83.57 | 84.47 | 0.495 | 0.603 | 5.32e-18 | 11 | 16 | 4.5 | 84.80 | -1.46 |
| sg13g2_dfrbp_1 | ss | rise | 1610 | 169.91 | 169.08 | 0.395 | 0.457 | 1.65e-16 | 16 | 16 | 12.6 | 166.88 | +1.81 |
| sg13g2_dfrbp_1 | ss | rise | 2015 | 169.91 | 166.99 | 0.445 | 0.57 | 6.21e-18 | 8 | 16 | 12.6 | 166.88 | +1.81 |
| sg13g2_dfrbp_1 | ss | fall | 1611 | 166.23 | 167.54 | 0.329 | 0.387 | 1.89e-16 | 13 | 16 | 7.6 | 166.88 | -0.39 |
| sg13g2_dfrbp_1 | ss | fall | 2024 | 166.23 | 166.95 | 0.353 | 0.423 | 6.24e-18 | 11 | 16 | 7.6 | 166.88 | -0.39 |
| sg13g2_dfrbp_2 | ss | rise | 1696 | 201.33 | 198.80 | 0.684 | 0.506 | 1.69e-16 | 12 | 16 | 9.6 | 199.09 | +1.13 |
| sg13g2_dfrbp_2 | ss | rise | 2107 | 201.33 | 201.70 | 0.75 | 0.608 | 6.14e-18 | 12 | 16 | 9.6 | 199.09 | +1.13 |
| sg13g2_dfrbp_2 | ss | fall | 1669 | 198.47 | 200.34 | 0.318 | 0.271 | 1.29e-16 | 10 | 16 | 0.3 | 199.09 | -0.31 |
| sg13g2_dfrbp_2 | ss | fall | 2086 | 198.47 | 199.18 | 0.319 | 0.281 | 4.04e-18 | 7 | 16 | 0.3 | 199.09 | -0.31 |
| sg13g2_dfrbpq_1 | ss | rise | 1529 | 126.49 | 126.24 | 0.465 | 0.652 | 2.61e-16 | 16 | 16 | 7.7 | 125.58 | +0.72 |
| sg13g2_dfrbpq_1 | ss | rise | 1924 | 126.49 | 126.13 | 0.501 | 0.766 | 9.27e-18 | 16 | 16 | 7.7 | 125.58 | +0.72 |
| sg13g2_dfrbpq_1 | ss | fall | 1546 | 125.72 | 126.41 | 0.408 | 0.586 | 2.9e-16 | 14 | 16 | 3.3 | 125.58 | +0.11 |
| sg13g2_dfrbpq_1 | ss | fall | 1949 | 125.72 | 127.10 | 0.421 | 0.607 | 9.08e-18 | 11 | 16 | 3.3 | 125.58 | +0.11 |
| sg13g2_sdfrbp_1 | ss | rise | 1616 | 163.80 | 162.32 | 0.565 | 0.586 | 2.16e-16 | 13 | 16 | 10.4 | 161.71 | +1.29 |
| sg13g2_sdfrbp_1 | ss | rise | 2021 | 163.80 | 162.41 | 0.624 | 0.704 | 7.84e-18 | 10 | 16 | 10.4 | 161.71 | +1.29 |
| sg13g2_sdfrbp_1 | ss | fall | 1607 | 159.35 | 160.00 | 0.453 | 0.523 | 2.61e-16 | 15 | 16 | 5.3 | 161.71 | -1.46 |
| sg13g2_sdfrbp_1 | ss | fall | 2019 | 159.35 | 163.69 | 0.477 | 0.559 | 8.45e-18 | 9 | 16 | 5.3 | 161.71 | -1.46 |
| sg13g2_dfrbp_1 | ff | rise | 541 | 48.74 | 48.15 | 0.413 | 0.7 | 7.69e-17 | 11 | 16 | 5.1 | 47.81 | +1.95 |
| sg13g2_dfrbp_1 | ff | rise | 669 | 48.74 | 48.48 | 0.435 | 0.823 | 2.73e-18 | 13 | 16 | 5.1 | 47.81 | +1.95 |
| sg13g2_dfrbp_1 | ff | fall | 538 | 47.39 | 47.73 | 0.336 | 0.462 | 7.93e-17 | 11 | 16 | 5.6 | 47.81 | -0.88 |
| sg13g2_dfrbp_1 | ff | fall | 669 | 47.39 | 47.56 | 0.355 | 0.506 | 2.62e-18 | 8 | 16 | 5.6 | 47.81 | -0.88 |
| sg13g2_dfrbp_2 | ff | rise | 578 | 57.95 | 57.52 | 0.739 | 0.711 | 7.43e-17 | 10 | 16 | 5.6 | 57.08 | +1.53 |
| sg13g2_dfrbp_2 | ff | rise | 709 | 57.95 | 57.78 | 0.78 | 0.84 | 2.65e-18 | 8 | 16 | 5.6 | 57.08 | +1.53 |
| sg13g2_dfrbp_2 | ff | fall | 570 | 56.95 | 57.44 | 0.325 | 0.296 | 4.33e-17 | 8 | 16 | 0.8 | 57.08 | -0.24 |
| sg13g2_dfrbp_2 | ff | fall | 704 | 56.95 | 56.96 | 0.323 | 0.306 | 1.35e-18 | 6 | 16 | 0.8 | 57.08 | -0.24 |
| sg13g2_dfrbpq_1 | ff | rise | 505 | 35.90 | 36.08 | 0.483 | 1.01 | 1.19e-16 | 14 | 16 | 0.9 | 35.85 | +0.14 |
| sg13g2_dfrbpq_1 | ff | rise | 629 | 35.90 | 36.12 | 0.478 | 1.09 | 3.87e-18 | 9 | 16 | 0.9 | 35.85 | +0.14 |
| sg13g2_dfrbpq_1 | ff | fall | 510 | 35.65 | 35.98 | 0.421 | 0.9 | 1.23e-16 | 14 | 16 | 1.9 | 35.85 | -0.55 |
| sg13g2_dfrbpq_1 | ff | fall | 636 | 35.65 | 35.80 | 0.429 | 0.908 | 3.73e-18 | 12 | 16 | 1.9 | 35.85 | -0.55 |
| sg13g2_sdfrbp_1 | ff | rise | 540 | 47.33 | 46.73 | 0.522 | 0.8 | 9.07e-17 | 11 | 16 | 2.6 | 46.41 | +1.98 |
| sg13g2_sdfrbp_1 | ff | rise | 669 | 47.33 | 47.08 | 0.536 | 0.911 | 3.12e-18 | 13 | 16 | 2.6 | 46.41 | +1.98 |
| sg13g2_sdfrbp_1 | ff | fall | 538 | 46.10 | 46.50 | 0.408 | 0.634 | 9.24e-17 | 11 | 16 | 6.5 | 46.41 | -0.67 |
| sg13g2_sdfrbp_1 | ff | fall | 668 | 46.10 | 46.19 | 0.434 | 0.693 | 3.05e-18 | 9 | 16 | 6.5 | 46.41 | -0.67 |
| sg13g2_dfrbp_1 | sf | rise | 883 | 86.83 | 86.21 | 0.346 | 0.52 | 1.05e-16 | 16 | 16 | 7.2 | 85.62 | +1.42 |
| sg13g2_dfrbp_1 | sf | rise | 1098 | 86.83 | 86.13 | 0.371 | 0.628 | 3.84e-18 | 10 | 16 | 7.2 | 85.62 | +1.42 |
| sg13g2_dfrbp_1 | sf | fall | 884 | 85.09 | 86.11 | 0.323 | 0.36 | 1.1e-16 | 11 | 16 | 5.9 | 85.62 | -0.63 |
| sg13g2_dfrbp_1 | sf | fall | 1104 | 85.09 | 85.04 | 0.342 | 0.39 | 3.6e-18 | 11 | 16 | 5.9 | 85.62 | -0.63 |
| sg13g2_dfrbp_2 | sf | rise | 937 | 103.66 | 102.60 | 0.638 | 0.551 | 1.07e-16 | 11 | 16 | 5.9 | 102.53 | +1.10 |
| sg13g2_dfrbp_2 | sf | rise | 1157 | 103.66 | 103.66 | 0.675 | 0.652 | 3.83e-18 | 10 | 16 | 5.9 | 102.53 | +1.10 |
| sg13g2_dfrbp_2 | sf | fall | 924 | 101.66 | 102.42 | 0.312 | 0.224 | 6.75e-17 | 8 | 16 | 8.3 | 102.53 | -0.85 |
| sg13g2_dfrbp_2 | sf | fall | 1147 | 101.66 | 102.22 | 0.288 | 0.214 | 1.94e-18 | 6 | 16 | 8.3 | 102.53 | -0.85 |
| sg13g2_dfrbpq_1 | sf | rise | 831 | 63.83 | 64.34 | 0.419 | 0.789 | 1.76e-16 | 16 | 16 | 4.4 | 64.16 | -0.51 |
| sg13g2_dfrbpq_1 | sf | rise | 1040 | 63.83 | 64.36 | 0.438 | 0.916 | 6.18e-18 | 15 | 16 | 4.4 | 64.16 | -0.51 |
| sg13g2_dfrbpq_1 | sf | fall | 844 | 63.96 | 64.24 | 0.414 | 0.588 | 1.81e-16 | 14 | 16 | 0.2 | 64.16 | -0.32 |
| sg13g2_dfrbpq_1 | sf | fall | 1058 | 63.96 | 64.49 | 0.415 | 0.59 | 5.5e-18 | 12 | 16 | 0.2 | 64.16 | -0.32 |
| sg13g2_sdfrbp_1 | sf | rise | 884 | 84.53 | 83.62 | 0.465 | 0.631 | 1.33e-16 | 13 | 16 | 6.1 | 83.05 | +1.78 |
| sg13g2_sdfrbp_1 | sf | rise | 1099 | 84.53 | 83.99 | 0.494 | 0.748 | 4.75e-18 | 12 | 16 | 6.1 | 83.05 | +1.78 |
| sg13g2_sdfrbp_1 | sf | fall | 882 | 82.71 | 83.58 | 0.404 | 0.436 | 1.37e-16 | 11 | 16 | 5.9 | 83.05 | -0.41 |
| sg13g2_sdfrbp_1 | sf | fall | 1102 | 82.71 | 82.56 | 0.428 | 0.471 | 4.45e-18 | 10 | 16 | 5.9 | 83.05 | -0.41 |
| sg13g2_dfrbp_1 | fs | rise | 969 | 89.84 | 88.91 | 0.721 | 0.79 | 1.42e-16 | 12 | 16 | 0.6 | 88.49 | +1.53 |
| sg13g2_dfrbp_1 | fs | rise | 1209 | 89.84 | 89.35 | 0.725 | 0.857 | 4.66e-18 | 12 | 16 | 0.6 | 88.49 | +1.53 |
| sg13g2_dfrbp_1 | fs | fall | 953 | 87.69 | 88.65 | 0.426 | 0.684 | 1.63e-16 | 13 | 16 | 6.0 | 88.49 | -0.91 |
| sg13g2_dfrbp_1 | fs | fall | 1195 | 87.69 | 88.13 | 0.451 | 0.748 | 5.38e-18 | 11 | 16 | 6.0 | 88.49 | -0.91 |
| sg13g2_dfrbp_2 | fs | rise | 1032 | 106.88 | 106.00 | 1.15 | 0.793 | 1.32e-16 | 11 | 16 | 5.3 | 105.49 | +1.32 |
| sg13g2_dfrbp_2 | fs | rise | 1278 | 106.88 | 106.48 | 1.21 | 0.905 | 4.55e-18 | 10 | 16 | 5.3 | 105.49 | +1.32 |
| sg13g2_dfrbp_2 | fs | fall | 1002 | 105.13 | 105.93 | 0.432 | 0.42 | 1.07e-16 | 11 | 16 | 8.6 | 105.49 | -0.34 |
| sg13g2_dfrbp_2 | fs | fall | 1250 | 105.13 | 105.95 | 0.47 | 0.478 | 3.67e-18 | 8 | 16 | 8.6 | 105.49 | -0.34 |
| sg13g2_dfrbpq_1 | fs | rise | 899 | 67.17 | 68.55 | 0.754 | 0.998 | 2.16e-16 | 7 | 16 | 10.3 | 66.76 | +0.61 |
| sg13g2_dfrbpq_1 | fs | rise | 1127 | 67.17 | 67.39 | 0.684 | 0.964 | 6.29e-18 | 13 | 16 | 10.3 | 66.76 | +0.61 |
| sg13g2_dfrbpq_1 | fs | fall | 903 | 66.50 | 67.13 | 0.487 | 0.993 | 2.24e-16 | 14 | 16 | 0.6 | 66.76 | -0.39 |
| sg13g2_dfrbpq_1 | fs | fall | 1134 | 66.50 | 66.49 | 0.49 | 0.993 | 6.75e-18 | 13 | 16 | 0.6 | 66.76 | -0.39 |
| sg13g2_sdfrbp_1 | fs | rise | 962 | 86.81 | 85.98 | 0.925 | 0.944 | 1.88e-16 | 11 | 16 | 1.1 | 85.78 | +1.20 |
| sg13g2_sdfrbp_1 | fs | rise | 1200 | 86.81 | 86.15 | 0.915 | 1.02 | 6.13e-18 | 9 | 16 | 1.1 | 85.78 | +1.20 |
| sg13g2_sdfrbp_1 | fs | fall | 953 | 85.28 | 86.29 | 0.508 | 0.724 | 1.85e-16 | 13 | 16 | 5.6 | 85.78 | -0.59 |
| sg13g2_sdfrbp_1 | fs | fall | 1195 | 85.28 | 85.61 | 0.536 | 0.778 | 6.01e-18 | 12 | 16 | 5.6 | 85.78 | -0.59 |

## Fine setting

sg13g2_dfrbp_1 at tt, rise data, was bisected and fitted again at a 0.1 ps step limit and reltol 1e-06, with its own pilot (47 bisection runs, 12 fitted points, 24 minutes). tau is 63.66 ps there against 63.70 ps at the production setting, a difference of +0.06%, within the 2% bound. T0 is 326.4 ps against 320.7 ps.

## (a) and (b) against (c)

The error is 100 (tau_x - tau_c) / tau_c over the published cell-corners, each loop and data edge. The worst is the error of largest magnitude, with its sign.

![errors of tau_a and tau_b against tau_c](release2_histograms.png)

| Cell | Points | tau_a median (%) | tau_a worst (%) | tau_b median (%) | tau_b worst (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 16 | -40.0 | -53.8 | +0.1 | -4.7 |
| sg13g2_dfrbp_2 | 20 | -40.6 | -57.0 | -0.0 | -5.9 |
| sg13g2_dfrbpq_1 | 16 | -40.0 | -47.9 | +0.2 | +3.1 |
| sg13g2_sdfrbp_1 | 16 | -40.1 | -53.3 | -0.0 | -4.8 |
| sg13g2_dlhq_1 | 10 | -50.3 | -50.7 | +0.9 | +3.4 |
| sg13g2_dllrq_1 | 10 | -49.7 | -50.1 | +1.1 | +2.8 |

The values the histograms are drawn from:

| Cell | Corner | Loop | Edge | tau_a error (%) | tau_b error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | master | rise | -23.7 | +2.3 |
| sg13g2_dfrbp_1 | tt | slave | rise | -52.8 | -2.6 |
| sg13g2_dfrbp_1 | tt | master | fall | -24.8 | +0.8 |
| sg13g2_dfrbp_1 | tt | slave | fall | -51.9 | -0.7 |
| sg13g2_dfrbp_1 | ff | master | rise | -26.9 | +3.3 |
| sg13g2_dfrbp_1 | ff | slave | rise | -53.8 | -4.7 |
| sg13g2_dfrbp_1 | ff | master | fall | -28.2 | +1.6 |
| sg13g2_dfrbp_1 | ff | slave | fall | -52.4 | -1.9 |
| sg13g2_dfrbp_1 | sf | master | rise | -22.6 | +3.7 |
| sg13g2_dfrbp_1 | sf | slave | rise | -52.9 | -2.1 |
| sg13g2_dfrbp_1 | sf | master | fall | -24.3 | +1.4 |
| sg13g2_dfrbp_1 | sf | slave | fall | -51.9 | -0.0 |
| sg13g2_dfrbp_1 | fs | master | rise | -28.0 | +1.1 |
| sg13g2_dfrbp_1 | fs | slave | rise | -52.6 | -3.3 |
| sg13g2_dfrbp_1 | fs | master | fall | -28.6 | +0.2 |
| sg13g2_dfrbp_1 | fs | slave | fall | -51.4 | -0.9 |
| sg13g2_dfrbp_2 | tt | master | rise | -20.1 | +2.4 |
| sg13g2_dfrbp_2 | tt | slave | rise | -56.5 | -3.3 |
| sg13g2_dfrbp_2 | tt | master | fall | -21.0 | +1.3 |
| sg13g2_dfrbp_2 | tt | slave | fall | -55.7 | -1.6 |
| sg13g2_dfrbp_2 | ss | master | rise | -18.0 | +2.6 |
| sg13g2_dfrbp_2 | ss | slave | rise | -56.5 | -1.9 |
| sg13g2_dfrbp_2 | ss | master | fall | -19.2 | +1.1 |
| sg13g2_dfrbp_2 | ss | slave | fall | -55.9 | -0.5 |
| sg13g2_dfrbp_2 | ff | master | rise | -23.8 | +3.5 |
| sg13g2_dfrbp_2 | ff | slave | rise | -57.0 | -5.9 |
| sg13g2_dfrbp_2 | ff | master | fall | -25.4 | +1.4 |
| sg13g2_dfrbp_2 | ff | slave | fall | -56.3 | -4.3 |
| sg13g2_dfrbp_2 | sf | master | rise | -19.1 | +3.6 |
| sg13g2_dfrbp_2 | sf | slave | rise | -56.6 | -2.3 |
| sg13g2_dfrbp_2 | sf | master | fall | -20.5 | +1.8 |
| sg13g2_dfrbp_2 | sf | slave | fall | -55.7 | -0.3 |
| sg13g2_dfrbp_2 | fs | master | rise | -25.2 | +1.3 |
| sg13g2_dfrbp_2 | fs | slave | rise | -56.1 | -4.0 |
| sg13g2_dfrbp_2 | fs | master | fall | -25.9 | +0.3 |
| sg13g2_dfrbp_2 | fs | slave | fall | -55.4 | -2.4 |
| sg13g2_dfrbpq_1 | tt | master | rise | -29.0 | +2.3 |
| sg13g2_dfrbpq_1 | tt | slave | rise | -47.2 | -1.1 |
| sg13g2_dfrbpq_1 | tt | master | fall | -30.5 | +0.0 |
| sg13g2_dfrbpq_1 | tt | slave | fall | -46.7 | -0.0 |
| sg13g2_dfrbpq_1 | ss | master | rise | -27.6 | +2.2 |
| sg13g2_dfrbpq_1 | ss | slave | rise | -47.0 | -1.0 |
| sg13g2_dfrbpq_1 | ss | master | fall | -28.9 | +0.3 |
| sg13g2_dfrbpq_1 | ss | slave | fall | -46.7 | -0.4 |
| sg13g2_dfrbpq_1 | ff | master | rise | -32.1 | +2.2 |
| sg13g2_dfrbpq_1 | ff | slave | rise | -47.9 | -1.2 |
| sg13g2_dfrbpq_1 | ff | master | fall | -33.3 | +0.4 |
| sg13g2_dfrbpq_1 | ff | slave | fall | -47.6 | -0.5 |
| sg13g2_dfrbpq_1 | sf | master | rise | -28.4 | +3.1 |
| sg13g2_dfrbpq_1 | sf | slave | rise | -46.6 | +0.3 |
| sg13g2_dfrbpq_1 | sf | master | fall | -30.0 | +0.7 |
| sg13g2_dfrbpq_1 | sf | slave | fall | -46.7 | +0.1 |
| sg13g2_sdfrbp_1 | tt | master | rise | -24.6 | +1.9 |
| sg13g2_sdfrbp_1 | tt | slave | rise | -52.3 | -2.8 |
| sg13g2_sdfrbp_1 | tt | master | fall | -25.6 | +0.6 |
| sg13g2_sdfrbp_1 | tt | slave | fall | -50.8 | +0.1 |
| sg13g2_sdfrbp_1 | ff | master | rise | -27.7 | +3.1 |
| sg13g2_sdfrbp_1 | ff | slave | rise | -53.3 | -4.8 |
| sg13g2_sdfrbp_1 | ff | master | fall | -29.0 | +1.3 |
| sg13g2_sdfrbp_1 | ff | slave | fall | -52.0 | -2.3 |
| sg13g2_sdfrbp_1 | sf | master | rise | -23.4 | +3.4 |
| sg13g2_sdfrbp_1 | sf | slave | rise | -52.5 | -2.5 |
| sg13g2_sdfrbp_1 | sf | master | fall | -25.0 | +1.4 |
| sg13g2_sdfrbp_1 | sf | slave | fall | -51.5 | -0.4 |
| sg13g2_sdfrbp_1 | fs | master | rise | -28.2 | +1.6 |
| sg13g2_sdfrbp_1 | fs | slave | rise | -51.8 | -3.1 |
| sg13g2_sdfrbp_1 | fs | master | fall | -29.4 | -0.2 |
| sg13g2_sdfrbp_1 | fs | slave | fall | -50.9 | -1.3 |
| sg13g2_dlhq_1 | tt | master | rise | -50.3 | +0.7 |
| sg13g2_dlhq_1 | tt | master | fall | -49.8 | +1.7 |
| sg13g2_dlhq_1 | ss | master | rise | -50.7 | -0.2 |
| sg13g2_dlhq_1 | ss | master | fall | -50.7 | -0.2 |
| sg13g2_dlhq_1 | ff | master | rise | -49.7 | +2.6 |
| sg13g2_dlhq_1 | ff | master | fall | -49.4 | +3.4 |
| sg13g2_dlhq_1 | sf | master | rise | -50.4 | +0.7 |
| sg13g2_dlhq_1 | sf | master | fall | -50.2 | +1.0 |
| sg13g2_dlhq_1 | fs | master | rise | -50.3 | +0.7 |
| sg13g2_dlhq_1 | fs | master | fall | -49.8 | +1.7 |
| sg13g2_dllrq_1 | tt | master | rise | -49.6 | +1.2 |
| sg13g2_dllrq_1 | tt | master | fall | -49.6 | +1.2 |
| sg13g2_dllrq_1 | ss | master | rise | -49.5 | +0.2 |
| sg13g2_dllrq_1 | ss | master | fall | -49.8 | -0.3 |
| sg13g2_dllrq_1 | ff | master | rise | -50.0 | +2.5 |
| sg13g2_dllrq_1 | ff | master | fall | -49.9 | +2.8 |
| sg13g2_dllrq_1 | sf | master | rise | -49.7 | +1.1 |
| sg13g2_dllrq_1 | sf | master | fall | -50.1 | +0.3 |
| sg13g2_dllrq_1 | fs | master | rise | -49.6 | +1.1 |
| sg13g2_dllrq_1 | fs | master | fall | -49.7 | +0.9 |

Over the 54 master-loop points, tau_a lies from -50.7% to -18.0% of tau_c, -28.9% at the median. Over the 54 master-loop points, tau_b lies from -0.3% to +3.7% of tau_c, +1.3% at the median. Over the 34 slave-loop points, tau_a lies from -57.0% to -46.6% of tau_c, -52.3% at the median. Over the 34 slave-loop points, tau_b lies from -5.9% to +0.3% of tau_c, -1.8% at the median. tau_a is short of tau_c at every point. It counts only the gm of the two data devices that drive each storage node and that node's capacitance. The clocked switch stacked on each feedback device degenerates its gm, and the output conductance and the coupling between the two nodes are left out, so we expect the loop to be slower than tau_a says. tau_b of the master lies above tau_c at the median. We attribute that to the fit: tau_b is the loop's small-signal time constant, which the deepest runs approach, while tau_c is fitted from 0.1 ps of offset down, where clock-to-Q grows more slowly than in the deepest runs (doc/design_review.rst, H7). In the slave loop tau_c is tau_s from the handover bench, fitted only where the slope has settled, and tau_s itself is held against tau_b at the slave's saddle within 2%.

## The two timings

Where Q can time an edge (Q left at the saddle lies more than a tenth of VDD from the new data's rail), the slopes of Q's crossing and of the master pair's 80% separation against ln d are compared over the fitted region where both are defined.

| Cell | Corner | Edge | Points | Slope of Q (ps) | Slope of the pair (ps) | Difference (%) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 19 | 63.15 | 64.05 | -1.41 |
| sg13g2_dfrbp_2 | tt | rise | 17 | 64.83 | 65.76 | -1.42 |
| sg13g2_dfrbpq_1 | tt | rise | 18 | 62.23 | 63.02 | -1.25 |
| sg13g2_sdfrbp_1 | tt | rise | 25 | 63.57 | 64.30 | -1.14 |
| sg13g2_dlhq_1 | tt | rise | 6 | 48.72 | 61.06 | -20.21 |
| sg13g2_dlhq_1 | tt | fall | 22 | 60.57 | 60.84 | -0.44 |
| sg13g2_dllrq_1 | tt | rise | 8 | 49.75 | 64.78 | -23.21 |
| sg13g2_dllrq_1 | tt | fall | 23 | 65.95 | 66.15 | -0.31 |
| sg13g2_dfrbp_1 | ss | rise | 25 | 116.93 | 118.74 | -1.52 |
| sg13g2_dfrbp_2 | ss | rise | 24 | 119.80 | 121.43 | -1.34 |
| sg13g2_dfrbpq_1 | ss | rise | 17 | 112.27 | 114.06 | -1.57 |
| sg13g2_sdfrbp_1 | ss | rise | 18 | 113.73 | 115.30 | -1.36 |
| sg13g2_dlhq_1 | ss | rise | 6 | 95.41 | 115.56 | -17.44 |
| sg13g2_dlhq_1 | ss | fall | 6 | 99.90 | 114.23 | -12.54 |
| sg13g2_dllrq_1 | ss | rise | 6 | 98.74 | 121.82 | -18.95 |
| sg13g2_dllrq_1 | ss | fall | 5 | 100.79 | 121.27 | -16.89 |
| sg13g2_dfrbp_1 | ff | rise | 15 | 37.47 | 38.03 | -1.47 |
| sg13g2_dfrbp_2 | ff | rise | 19 | 38.11 | 38.64 | -1.36 |
| sg13g2_dfrbpq_1 | ff | rise | 19 | 36.52 | 36.93 | -1.11 |
| sg13g2_sdfrbp_1 | ff | rise | 22 | 37.52 | 37.96 | -1.17 |
| sg13g2_dlhq_1 | ff | rise | 6 | 25.85 | 33.08 | -21.86 |
| sg13g2_dlhq_1 | ff | fall | 16 | 33.65 | 33.72 | -0.20 |
| sg13g2_dllrq_1 | ff | rise | 8 | 28.76 | 36.25 | -20.66 |
| sg13g2_dllrq_1 | ff | fall | 26 | 36.56 | 36.58 | -0.06 |
| sg13g2_dfrbp_1 | sf | rise | 21 | 62.42 | 63.74 | -2.08 |
| sg13g2_dfrbp_2 | sf | rise | 20 | 63.89 | 65.03 | -1.74 |
| sg13g2_dfrbpq_1 | sf | rise | 19 | 58.95 | 60.10 | -1.92 |
| sg13g2_sdfrbp_1 | sf | rise | 22 | 61.17 | 62.24 | -1.71 |
| sg13g2_dlhq_1 | sf | rise | 6 | 48.24 | 59.81 | -19.34 |
| sg13g2_dlhq_1 | sf | fall | 4 | 51.73 | 59.45 | -12.99 |
| sg13g2_dllrq_1 | sf | rise | 8 | 49.18 | 63.32 | -22.34 |
| sg13g2_dllrq_1 | sf | fall | 7 | 61.23 | 65.11 | -5.95 |
| sg13g2_dfrbp_1 | fs | rise | 20 | 67.84 | 68.50 | -0.96 |
| sg13g2_dfrbp_2 | fs | rise | 22 | 76.60 | 77.33 | -0.94 |
| sg13g2_dfrbpq_1 | fs | rise | 22 | 67.83 | 68.41 | -0.86 |
| sg13g2_sdfrbp_1 | fs | rise | 16 | 68.22 | 68.81 | -0.86 |
| sg13g2_dlhq_1 | fs | rise | 6 | 49.62 | 62.25 | -20.28 |
| sg13g2_dlhq_1 | fs | fall | 25 | 62.92 | 63.12 | -0.32 |
| sg13g2_dllrq_1 | fs | rise | 8 | 50.47 | 66.22 | -23.78 |
| sg13g2_dllrq_1 | fs | fall | 17 | 67.56 | 67.65 | -0.14 |

![clock-to-Q against ln d](release2_fits.png)
