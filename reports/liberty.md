# Liberty: sg13g2_dfrbp_1, sg13g2_dlhq_1 at tt

Made by `balancepoint report --stage liberty` at commit bc8a913. The library balancepoint_tt.lib was written by `balancepoint liberty` at commit bc8a913, whose benches ran at commit bc8a913 and took 197 s of wall time on 4 workers. Its metastability attributes come from release 2 (c) results made at commit bc8a913. signoff 1.6c judged the library in the run `ci` whose report is build/signoff/ci/report.json, and gave PARTIAL.

## Method

Every table comes from our own ngspice runs on the kit's cell netlist at the corner's supply and temperature. The header, its units, thresholds and operating conditions and the table templates are read from the kit's Liberty of the corner, and cell areas from the kit's LEF. Input edges are straight ramps whose 20% to 80% time is the index slew, delays run from 50% to 50%, output slews from 20% to 80%, and every output carries the point's load at once. A clear or preset arc takes the slowest of its side states (CLK and D each at 0 and 1) at every point. Input capacitance is the charge that each edge moves, over the swing, in every state of the other inputs; the Liberty gives the mean over states and the range.

After the kit's 7x7 grid of input slew and load, a grid point is added in the middle of an interval where the quadratic through three neighbouring points predicts, or a simulated midpoint shows, more than 3% and 1.2 ps of interpolation error. Each arc is then simulated at the middle of every interval of one slew row and one load column and compared with bilinear interpolation; an arc that misses 5% or 2 ps there is left out.

Constraints are bisected on the kit's 4x4 index, one ngspice session a point, from the bracket that the neighbouring point found, with a fixed count of halvings and the measured push-out interpolated in the final bracket. Every output carries 1 fF. A flip-flop's setup and hold, and its recovery, are the offsets at which clock-to-Q is pushed out 10% over its long-offset value with the right value captured; removal and the latch's hold are the offsets at which Q shows a glitch larger than 10% of VDD; the latch's setup is a 10% push-out of D to Q. A minimum pulse width is the narrowest pulse after which the cell still does the right thing within the same 10% push-out.

## Contents

| Cell | Arc | Grid (slew x load) | Points added | Our worst error between points |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 7 x 10 | 3 | 1.13% (4.84 ps), cell_fall at 1885.2 ps, 1.0 fF |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 7 x 10 | 3 | 1.25% (5.40 ps), cell_fall at 1885.2 ps, 1.0 fF |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 2 | 1.29% (8.54 ps), cell_fall at 1885.2 ps, 1.0 fF |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 2 | 2.55% (1.27 ps), rise_transition at 18.6 ps, 3.8 fF |
| sg13g2_dlhq_1 | GATE to Q (rising_edge) | 7 x 8 | 1 | 2.93% (1.09 ps), rise_transition at 2507.4 ps, 6.6 fF |
| sg13g2_dlhq_1 | D to Q (combinational) | 7 x 7 | 0 | 2.73% (1.58 ps), rise_transition at 2507.4 ps, 12.2 fF |

| Cell | Constraint | Constrained pin | Related pin | Grid |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising (rise_constraint, fall_constraint) | D | CLK | 4 x 4 |
| sg13g2_dfrbp_1 | hold_rising (rise_constraint, fall_constraint) | D | CLK | 4 x 4 |
| sg13g2_dfrbp_1 | recovery_rising (rise_constraint) | RESET_B | CLK | 4 x 4 |
| sg13g2_dfrbp_1 | removal_rising (rise_constraint) | RESET_B | CLK | 4 x 4 |
| sg13g2_dfrbp_1 | min_pulse_width (rise_constraint, fall_constraint) | CLK | CLK | 4 |
| sg13g2_dfrbp_1 | min_pulse_width (fall_constraint) | RESET_B | RESET_B | 4 |
| sg13g2_dlhq_1 | setup_falling (rise_constraint, fall_constraint) | D | GATE | 4 x 4 |
| sg13g2_dlhq_1 | hold_falling (rise_constraint, fall_constraint) | D | GATE | 4 x 4 |
| sg13g2_dlhq_1 | min_pulse_width (rise_constraint) | GATE | GATE | 4 |

The benches' own run counts: sg13g2_dfrbp_1 267 delay and capacitance runs in 152 s, 927 constraint runs in 196 s; sg13g2_dlhq_1 134 delay and capacitance runs in 45 s, 530 constraint runs in 73 s.

## Grid points added

| Cell | Arc | Axis | Value | Asked for by | Error that asked for it |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | index_2 | 12.20 fF | fall_transition of Q_N | 8.64% (6.26 ps) simulated |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | index_2 | 6.60 fF | fall_transition of Q_N | 6.40% (3.56 ps) simulated |
| sg13g2_dfrbp_1 | CLK to Q (rising_edge) | index_2 | 3.80 fF | fall_transition of Q_N | 3.03% (1.36 ps) simulated |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | index_2 | 12.20 fF | fall_transition of Q_N | 8.64% (6.26 ps) simulated |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | index_2 | 6.60 fF | fall_transition of Q_N | 6.40% (3.56 ps) simulated |
| sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | index_2 | 3.80 fF | fall_transition of Q_N | 3.03% (1.36 ps) simulated |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | index_2 | 12.20 fF | rise_transition of Q_N | 4.86% (3.98 ps) simulated |
| sg13g2_dfrbp_1 | RESET_B to Q (clear) | index_2 | 6.60 fF | rise_transition of Q_N | 4.70% (2.90 ps) simulated |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | index_2 | 12.20 fF | rise_transition of Q_N | 4.86% (3.98 ps) simulated |
| sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | index_2 | 6.60 fF | rise_transition of Q_N | 4.70% (2.90 ps) simulated |
| sg13g2_dlhq_1 | GATE to Q (rising_edge) | index_2 | 12.20 fF | rise_transition of Q | 3.19% (1.87 ps) simulated |

## signoff against ngspice

signoff's arcs check gave pass: 59 of 59 items passed. Its delay and slew items, each at one grid point and one point between grid points, with the error of the table against the nearer end of ngspice's span:

| Cell | Arc | Edge | Kind | Point | Table (ps) | ngspice (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | delay | grid | 218.9 | 218.8 | +0.02% (+0.05 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | fall | slew | grid | 15.2 | 15.2 | -0.16% (-0.02 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | fall | delay | between | 276.5 | 278.2 | -0.59% (-1.65 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | fall | slew | between | 61.9 | 61.9 | -0.01% (-0.00 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | delay | grid | 240.0 | 239.9 | +0.03% (+0.07 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | slew | grid | 58.4 | 58.4 | -0.03% (-0.02 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | delay | between | 913.3 | 915.3 | -0.22% (-2.00 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | slew | between | 967.7 | 968.9 | -0.12% (-1.21 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall | delay | grid | 317.9 | 312.3 to 318.4 | +0.00% (+0.00 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall | slew | grid | 78.7 | 78.1 to 78.8 | +0.00% (+0.00 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall | delay | between | 1181.8 | 1073.5 to 1191.8 | +0.00% (+0.00 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall | slew | between | 720.7 | 721.9 to 722.9 | -0.17% (-1.22 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | delay | grid | 293.7 | 293.7 | +0.01% (+0.03 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | slew | grid | 32.0 | 32.1 | -0.19% (-0.06 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | delay | between | 436.7 | 442.8 | -1.38% (-6.13 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | slew | between | 43.2 | 43.5 | -0.77% (-0.34 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | delay | grid | 182.6 | 182.6 | +0.02% (+0.04 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | slew | grid | 24.7 | 24.7 | +0.05% (+0.01 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | delay | between | 820.2 | 821.3 | -0.13% (-1.10 ps) | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | slew | between | 969.0 | 970.3 | -0.14% (-1.34 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise | delay | grid | 469.3 | 454.9 to 469.6 | +0.00% (+0.00 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise | slew | grid | 274.6 | 269.6 to 274.8 | +0.00% (+0.00 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise | delay | between | 456.3 | 451.0 to 456.8 | +0.00% (+0.00 ps) | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise | slew | between | 225.4 | 218.8 to 224.9 | +0.22% (+0.49 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | fall | delay | grid | 370.2 | 370.2 | +0.00% (+0.00 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | fall | slew | grid | 123.8 | 124.0 | -0.19% (-0.24 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | fall | delay | between | 404.6 | 409.3 | -1.16% (-4.73 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | fall | slew | between | 61.9 | 61.8 | +0.02% (+0.01 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | rise | delay | grid | 325.5 | 325.3 | +0.06% (+0.21 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | rise | slew | grid | 268.5 | 268.5 | -0.02% (-0.06 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | rise | delay | between | 307.4 | 309.6 | -0.70% (-2.16 ps) | pass |
| sg13g2_dlhq_1 | GATE-Q | rise | slew | between | 80.2 | 80.2 | +0.03% (+0.03 ps) | pass |
| sg13g2_dlhq_1 | D-Q | fall | delay | grid | 225.6 | 228.8 | -1.38% (-3.15 ps) | pass |
| sg13g2_dlhq_1 | D-Q | fall | slew | grid | 14.4 | 14.6 | -1.18% (-0.17 ps) | pass |
| sg13g2_dlhq_1 | D-Q | fall | delay | between | 363.9 | 370.9 | -1.90% (-7.06 ps) | pass |
| sg13g2_dlhq_1 | D-Q | fall | slew | between | 100.9 | 101.0 | -0.07% (-0.07 ps) | pass |
| sg13g2_dlhq_1 | D-Q | rise | delay | grid | 362.6 | 362.6 | +0.01% (+0.05 ps) | pass |
| sg13g2_dlhq_1 | D-Q | rise | slew | grid | 16.5 | 16.6 | -0.25% (-0.04 ps) | pass |
| sg13g2_dlhq_1 | D-Q | rise | delay | between | 353.7 | 354.5 | -0.21% (-0.73 ps) | pass |
| sg13g2_dlhq_1 | D-Q | rise | slew | between | 216.5 | 216.8 | -0.11% (-0.24 ps) | pass |

Its constraint and capacitance items:

- sg13g2_dfrbp_1/tt/capacitance/CLK: pass, capacitance is 3.749 fF; charge over swing in ngspice is 3.748 fF
- sg13g2_dfrbp_1/tt/capacitance/RESET_B: pass, capacitance is 4.001 fF; charge over swing in ngspice is 4.317 to 4.695 fF
- sg13g2_dfrbp_1/tt/pulse/CLK-CLK/fall: pass, the table gives 149.3 ps at slews CLK 18.6 ps; the cell works at 156.8 ps and is disturbed at 104.5 ps
- sg13g2_dfrbp_1/tt/pulse/CLK-CLK/rise: pass, the table gives 109.3 ps at slews CLK 18.6 ps; the cell works at 116.3 ps and is disturbed at 76.48 ps
- sg13g2_dfrbp_1/tt/setup/CLK-D/fall: pass, the table gives 451.6 ps at slews CLK 18.6 ps, D 1263 ps; the cell works at 474.2 ps and is disturbed at 316.1 ps
- sg13g2_dfrbp_1/tt/setup/CLK-D/rise: pass, the table gives 146.8 ps at slews CLK 1263 ps, D 516.4 ps; the cell works at 154.2 ps and is disturbed at 41.56 ps
- sg13g2_dfrbp_1/tt/hold/CLK-D/rise: pass, the table gives 30.78 ps at slews CLK 1263 ps, D 18.6 ps; the cell works at 37.87 ps and is disturbed at -74.47 ps
- sg13g2_dfrbp_1/tt/recovery/CLK-RESET_B/rise: pass, the table gives 428.5 ps at slews CLK 18.6 ps, RESET_B 1263 ps; the cell works at 449.9 ps and is disturbed at 300 ps
- sg13g2_dfrbp_1/tt/removal/CLK-RESET_B/rise: pass, the table gives -383 ps at slews CLK 18.6 ps, RESET_B 1263 ps; the cell works at -363.8 ps and is disturbed at -497.9 ps
- sg13g2_dfrbp_1/tt/pulse/RESET_B-RESET_B/fall: pass, the table gives 112.9 ps at slews RESET_B 18.6 ps; the cell works at 120 ps and is disturbed at 79.03 ps
- sg13g2_dfrbp_1/tt/capacitance/D: pass, capacitance is 1.72 fF; charge over swing in ngspice is 0.9651 to 1.72 fF
- sg13g2_dfrbp_1/tt/hold/CLK-D/fall: pass, the table gives -233.9 ps at slews CLK 18.6 ps, D 1263 ps; the cell works at -222.2 ps and is disturbed at -339.1 ps
- sg13g2_dlhq_1/tt/capacitance/D: pass, capacitance is 2.798 fF; charge over swing in ngspice is 2.797 to 2.799 fF
- sg13g2_dlhq_1/tt/capacitance/GATE: pass, capacitance is 3.224 fF; charge over swing in ngspice is 3.222 to 3.223 fF
- sg13g2_dlhq_1/tt/setup/GATE-D/fall: pass, the table gives 151.4 ps at slews GATE 18.6 ps, D 516.4 ps; the cell works at 159 ps and is disturbed at 106 ps
- sg13g2_dlhq_1/tt/setup/GATE-D/rise: pass, the table gives 221.6 ps at slews GATE 1263 ps, D 516.4 ps; the cell works at 232.6 ps and is disturbed at 116.3 ps
- sg13g2_dlhq_1/tt/hold/GATE-D/fall: pass, the table gives 149.4 ps at slews GATE 1263 ps, D 18.6 ps; the cell works at 156.9 ps and is disturbed at 44.19 ps
- sg13g2_dlhq_1/tt/hold/GATE-D/rise: pass, the table gives -205.3 ps at slews GATE 18.6 ps, D 516.4 ps; the cell works at -195.1 ps and is disturbed at -266.9 ps
- sg13g2_dlhq_1/tt/pulse/GATE-GATE/rise: pass, the table gives 75.89 ps at slews GATE 18.6 ps; the cell works at 80.88 ps and is disturbed at 53.12 ps

## Against the kit's tables

signoff's median error against the kit's tt tables is 2.12% for delays and slews (bound 25%) and 3.92% for the constraints (our goal, 25%). Its item tt/plain: 2.1239 % (at most 25), the median of 1232 entries; sg13g2_dfrbp_1 is furthest, at 2.44%.

## Setup against release 2 (c)

At the reference slews (18.6 ps on both pins) and 1 fF, each setup must lie above the metastable offset of release 2 (c) for the same data edge, and for the flip-flop within 2 ps of the offset at which the clock-to-Q of release 2 (c)'s own capturing runs, interpolated linearly in ln d, reaches the 10% push-out. For the flip-flop, release 2 (c)'s bench is also run afresh at our setup and at its bracket's capturing end, and the last column gives the push-out between the two.

| Cell | Data edge | Setup (ps) | Metastable offset (ps) | Offset from release 2 (c)'s runs (ps) | Difference (ps) | Result | Push-out of release 2 (c)'s bench at our setup |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | rise | 120.53 | 93.7 | 121.7 | -1.16 | passed | 9.87% |
| sg13g2_dfrbp_1 | fall | 118.92 | 97.3 | 122.9 | -4.01 | missed | 9.85% |
| sg13g2_dlhq_1 | rise | 95.82 | 92.6 |  |  | passed |  |
| sg13g2_dlhq_1 | fall | 44.21 | 38.0 |  |  | passed |  |

## Metastability attributes

| Cell | Edge | tau (ps) | T0 (ps) | tau_s (ps) | K | t_high (ps) | K's growth a tau |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | rise | 63.7 | 320.7 | 88.6 | 0.7274 | 1134.6 | +4.88% |
| sg13g2_dfrbp_1 | fall (quick look) | 64.7 | 326.1 | 87.0 | 0.4961 | 1129.4 | +2.51% |
| sg13g2_dlhq_1 | rise (quick look) | 61.7 | 32.3 |  | | |  |
| sg13g2_dlhq_1 | fall | 61.1 | 29.3 |  | | |  |

## Left out

Nothing was left out.
