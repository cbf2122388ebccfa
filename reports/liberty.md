# Liberty: 6 cells at tt, ss, ff, sf, fs

Made by `balancepoint report --stage liberty` at commit 74ec0dd. The libraries were written by `balancepoint liberty` at commit 74ec0dd, from benches run at commit 74ec0dd. Their metastability attributes come from release 2 (c) results made at commit f6b1a4e. signoff 1.6c judged them: `library` (build/signoff/library/report.json) gave PARTIAL.

## Method

Every table comes from our own ngspice runs on the kit's cell netlist at the corner's supply and temperature. The kit's cell netlist is its schematic, which carries no layout parasitics, so every figure here is a pre-layout figure and does not hold for the laid-out cells. On them the flip-flops resolve more slowly and setup, hold and pin capacitances differ, so an MTBF from these figures is optimistic for a laid-out synchroniser. This was found in runs of the extracted cells made outside this project's benches. None of our runs simulates a laid-out cell, and no figure of one is given here. The header, its units, thresholds and operating conditions and the table templates are read from the kit's Liberty of the corner, and cell areas from the kit's LEF. The kit ships no Liberty at sf and fs, so those two libraries take tt's units, thresholds, templates and index grids with their own operating conditions, and say so in a comment under the first line. Input edges are straight ramps whose 20% to 80% time is the index slew, delays run from 50% to 50%, output slews from 20% to 80%, and every output carries the point's load at once. A clear or preset arc takes the slowest of its side states at every point. Input capacitance is the charge that each edge moves, over the swing, in every state of the clock (or gate) and D, with RESET_B high and SCE and SCD low; the Liberty gives the mean over states and the range.

After the kit's 7x7 grid of input slew and load, a grid point is added in the middle of an interval where the quadratic through three neighbouring points predicts, or a simulated midpoint shows, more than 3% and 1.2 ps of interpolation error. Each arc is then simulated at the middle of every interval of one slew row and one load column and compared with bilinear interpolation; an arc that misses 5% or 2 ps there is left out.

Constraints are bisected on the kit's 4x4 index with 1 fF on every output. A flip-flop's setup and hold, and its recovery, are the offsets at which clock-to-Q is pushed out 10% over its long-offset value with the right value captured; removal and a latch's hold are the offsets at which Q shows a glitch larger than 10% of VDD; a latch's setup is a 10% push-out of D to Q. A minimum pulse width is the narrowest pulse after which the cell still does the right thing within the same 10% push-out. Every run starts from the state that a history leaves: a flip-flop is clocked once, and a latch's setup and hold take the larger value of two histories, D at its level from time zero and D brought to it by an edge that ends 0.4 ns before the run starts, about 0.5 ns before the closing edge. Each table is then bisected at the middle of every interval of one row and one column (every interval of a pulse width's index) and compared with bilinear interpolation; a midpoint that errs by more than 3% and 1.2 ps is added to the index, and the new intervals are checked in turn, four checks at most. A table that still misses 5% or 2 ps is left out. Each point's bisection starts from a bracket that its finished neighbours give, and between grid points from the value they predict.

A cell is written at a corner only where release 2 (c) published it; where it did not, the cell's benches are not run.

## Libraries

| Corner | Written | Left out | Arcs left out | Constraint tables left out | Kit leakage states left out | Grid points added to arcs | Grid points added to constraints |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | none | 0 | 3 | 1 | 28 | 276 |
| ss | sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | sg13g2_dfrbp_1, sg13g2_sdfrbp_1 | 0 | 0 | 0 | 10 | 151 |
| ff | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | none | 0 | 6 | 1 | 26 | 269 |
| sf | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | none | 0 | 2 | 1 | 29 | 276 |
| fs | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | sg13g2_dfrbpq_1 | 0 | 2 | 1 | 30 | 215 |

signoff's liberty check, which reads each library with OpenSTA and Yosys and holds its pins, conditions and cells to the other views, gave open. Its failed items:

- sg13g2_dfrbp_1/ss/present: sg13g2_dfrbp_1 is not in the lib of corner ss
- sg13g2_dfrbpq_1/fs/present: sg13g2_dfrbpq_1 is not in the lib of corner fs
- sg13g2_sdfrbp_1/ss/present: sg13g2_sdfrbp_1 is not in the lib of corner ss

## signoff against ngspice

signoff re-simulates each delay and slew table at one grid point and at one point between grid points, and holds it to 5% or 2 ps. The error is that of the table against the nearer end of ngspice's span over the side states, and the worst of each group is given. signoff's arcs check gave pass.

| Corner | Arc class | Items on grid points | Worst on grid points | Items between grid points | Worst between grid points | Items failed |
|---|---|---|---|---|---|---|
| tt | clock to output | 36 | -0.51% (-3.72 ps) | 36 | -2.09% (-0.76 ps) | 0 |
| tt | reset to output | 18 | -0.29% (-2.58 ps) | 18 | -1.89% (-3.81 ps) | 0 |
| tt | data to output | 8 | -1.27% (-2.91 ps) | 8 | -1.86% (-6.89 ps) | 0 |
| ss | clock to output | 20 | -0.54% (-10.23 ps) | 20 | +2.55% (+2.29 ps) | 0 |
| ss | reset to output | 10 | -0.44% (-4.93 ps) | 10 | +2.38% (+2.28 ps) | 0 |
| ss | data to output | 8 | -0.81% (-12.39 ps) | 8 | -2.69% (-16.11 ps) | 0 |
| ff | clock to output | 36 | -0.40% (-0.05 ps) | 36 | -1.26% (-5.14 ps) | 0 |
| ff | reset to output | 18 | -0.29% (-1.77 ps) | 18 | +3.77% (+5.32 ps) | 0 |
| ff | data to output | 8 | -1.02% (-2.61 ps) | 8 | -3.07% (-7.78 ps) | 0 |
| sf | clock to output | 36 | +0.49% (+1.25 ps) | 36 | -2.32% (-1.11 ps) | 0 |
| sf | reset to output | 18 | -0.39% (-2.54 ps) | 18 | -0.99% (-9.13 ps) | 0 |
| sf | data to output | 8 | -0.47% (-5.03 ps) | 8 | -2.03% (-7.07 ps) | 0 |
| fs | clock to output | 32 | -0.54% (-0.08 ps) | 32 | -1.69% (-7.81 ps) | 0 |
| fs | reset to output | 16 | -0.40% (-1.96 ps) | 16 | -1.99% (-5.93 ps) | 0 |
| fs | data to output | 8 | -0.66% (-2.82 ps) | 8 | -0.78% (-3.94 ps) | 0 |

![signoff's delay and slew errors per cell](liberty_errors.png)

Its constraint, capacitance, leakage and energy items: 541, of which 0 failed.

## Against the kit's tables

signoff takes the median error of our delays and slews against the kit's tables of the same corner (bound 25%), and that of the constraints, which our goal bounds at 25%. The kit ships no Liberty at sf and fs, so nothing is compared there.

| Corner | Delays and slews | Constraints | Goal |
|---|---|---|---|
| tt | 2.34% | 6.37% | pass, 6.3661 (at most 25) |
| ss | 2.04% | 5.97% | pass, 5.9675 (at most 25) |
| ff | 2.39% | 7.41% | pass, 7.4085 (at most 25) |
| sf | no kit table | no kit table | none |
| fs | no kit table | no kit table | none |

- tt/plain: pass, 2.3389 % (at most 25), the median of 3626 entries; sg13g2_dfrbp_2 is furthest, at 3.85%
- ss/plain: pass, 2.044 % (at most 25), the median of 2058 entries; sg13g2_dfrbp_2 is furthest, at 3.78%
- ff/plain: pass, 2.3868 % (at most 25), the median of 3570 entries; sg13g2_dfrbp_2 is furthest, at 3.66%

## Grid points and our check between them

Each arc's tables share one grid, so a point asked for by one table is added to all of them. The last column is our own check between grid points.

| Corner | Cell | Arc | Grid (slew x load) | Slews added | Loads added | Asked for by | Our worst error between points |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 7 x 10 | 0 | 3 | fall_transition of Q_N 3 | 1.13% (4.85 ps), cell_fall at 1885.2 ps, 1.0 fF |
| tt | sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 7 x 10 | 0 | 3 | fall_transition 3 | 1.25% (5.40 ps), cell_fall at 1885.2 ps, 1.0 fF |
| tt | sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.29% (8.55 ps), cell_fall at 1885.2 ps, 1.0 fF |
| tt | sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.51% (1.26 ps), rise_transition at 18.6 ps, 3.8 fF |
| tt | sg13g2_dfrbp_2 | CLK to Q (rising_edge) | 7 x 8 | 0 | 1 | fall_transition of Q_N 1 | 3.25% (1.02 ps), rise_transition at 329.4 ps, 6.6 fF |
| tt | sg13g2_dfrbp_2 | CLK to Q_N (rising_edge) | 7 x 8 | 0 | 1 | fall_transition 1 | 2.87% (1.30 ps), fall_transition at 329.4 ps, 6.6 fF |
| tt | sg13g2_dfrbp_2 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.23% (8.57 ps), cell_fall at 1885.2 ps, 1.0 fF |
| tt | sg13g2_dfrbp_2 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 1.35% (8.52 ps), cell_rise at 1885.2 ps, 1.0 fF |
| tt | sg13g2_dfrbpq_1 | CLK to Q (rising_edge) | 7 x 8 | 0 | 1 | rise_transition 1 | 3.20% (1.19 ps), rise_transition at 2507.4 ps, 6.6 fF |
| tt | sg13g2_dfrbpq_1 | RESET_B to Q (clear) | 7 x 7 | 0 | 0 |  | 1.78% (0.82 ps), fall_transition at 2507.4 ps, 12.2 fF |
| tt | sg13g2_sdfrbp_1 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 1.13% (4.84 ps), cell_fall at 1885.2 ps, 1.0 fF |
| tt | sg13g2_sdfrbp_1 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.48% (1.08 ps), fall_transition at 329.4 ps, 3.8 fF |
| tt | sg13g2_sdfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.29% (8.54 ps), cell_fall at 1885.2 ps, 1.0 fF |
| tt | sg13g2_sdfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.11% (1.02 ps), rise_transition at 18.6 ps, 3.8 fF |
| tt | sg13g2_dlhq_1 | GATE to Q (rising_edge) | 7 x 8 | 0 | 1 | rise_transition 1 | 2.93% (1.09 ps), rise_transition at 2507.4 ps, 6.6 fF |
| tt | sg13g2_dlhq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 2.73% (1.58 ps), rise_transition at 2507.4 ps, 12.2 fF |
| tt | sg13g2_dllrq_1 | GATE_N to Q (falling_edge) | 7 x 7 | 0 | 0 |  | 2.01% (1.24 ps), rise_transition at 2507.4 ps, 12.2 fF |
| tt | sg13g2_dllrq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 1.64% (1.01 ps), rise_transition at 640.8 ps, 12.2 fF |
| tt | sg13g2_dllrq_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.61% (2.80 ps), fall_transition at 2507.4 ps, 17.8 fF |
| tt | sg13g2_dllrq_1 | RESET_B to Q (preset) | 7 x 7 | 0 | 0 |  | 2.79% (7.20 ps), cell_rise at 640.8 ps, 12.2 fF |
| ss | sg13g2_dfrbp_2 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 1, rise_transition 1 | 1.11% (7.48 ps), cell_fall at 1885.2 ps, 1.0 fF |
| ss | sg13g2_dfrbp_2 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 1, rise_transition of Q 1 | 1.42% (0.87 ps), fall_transition at 640.8 ps, 3.8 fF |
| ss | sg13g2_dfrbp_2 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 1, fall_transition 1 | 1.76% (0.71 ps), fall_transition at 329.4 ps, 3.8 fF |
| ss | sg13g2_dfrbp_2 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 1, fall_transition of Q 1 | 1.57% (1.12 ps), rise_transition at 329.4 ps, 3.8 fF |
| ss | sg13g2_dfrbpq_1 | CLK to Q (rising_edge) | 7 x 7 | 0 | 0 |  | 2.85% (2.58 ps), rise_transition at 2507.4 ps, 12.2 fF |
| ss | sg13g2_dfrbpq_1 | RESET_B to Q (clear) | 7 x 7 | 0 | 0 |  | 1.87% (1.41 ps), fall_transition at 1263.0 ps, 12.2 fF |
| ss | sg13g2_dlhq_1 | GATE to Q (rising_edge) | 7 x 7 | 0 | 0 |  | 2.70% (2.44 ps), rise_transition at 2507.4 ps, 12.2 fF |
| ss | sg13g2_dlhq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 2.10% (1.89 ps), rise_transition at 174.0 ps, 12.2 fF |
| ss | sg13g2_dllrq_1 | GATE_N to Q (falling_edge) | 7 x 7 | 0 | 0 |  | 2.03% (1.94 ps), rise_transition at 640.8 ps, 12.2 fF |
| ss | sg13g2_dllrq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 1.82% (1.74 ps), rise_transition at 2507.4 ps, 12.2 fF |
| ss | sg13g2_dllrq_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | fall_transition 2 | 1.66% (1.81 ps), fall_transition at 2507.4 ps, 3.8 fF |
| ss | sg13g2_dllrq_1 | RESET_B to Q (preset) | 7 x 7 | 0 | 0 |  | 2.83% (13.59 ps), cell_rise at 1263.0 ps, 12.2 fF |
| ff | sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 1.18% (1.47 ps), cell_fall at 57.6 ps, 1.0 fF |
| ff | sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.70% (0.80 ps), fall_transition at 96.6 ps, 3.8 fF |
| ff | sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.12% (5.17 ps), cell_fall at 1885.2 ps, 1.0 fF |
| ff | sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.59% (0.88 ps), rise_transition at 18.6 ps, 3.8 fF |
| ff | sg13g2_dfrbp_2 | CLK to Q (rising_edge) | 7 x 8 | 0 | 1 | fall_transition of Q_N 1 | 3.98% (0.85 ps), rise_transition at 329.4 ps, 6.6 fF |
| ff | sg13g2_dfrbp_2 | CLK to Q_N (rising_edge) | 7 x 8 | 0 | 1 | fall_transition 1 | 2.99% (0.90 ps), fall_transition at 329.4 ps, 6.6 fF |
| ff | sg13g2_dfrbp_2 | RESET_B to Q (clear) | 7 x 8 | 0 | 1 | rise_transition of Q_N 1 | 4.66% (0.95 ps), fall_transition at 18.6 ps, 6.6 fF |
| ff | sg13g2_dfrbp_2 | RESET_B to Q_N (preset) | 7 x 8 | 0 | 1 | rise_transition 1 | 2.67% (0.93 ps), rise_transition at 18.6 ps, 6.6 fF |
| ff | sg13g2_dfrbpq_1 | CLK to Q (rising_edge) | 7 x 8 | 0 | 1 | rise_transition 1 | 3.16% (0.79 ps), rise_transition at 2507.4 ps, 6.6 fF |
| ff | sg13g2_dfrbpq_1 | RESET_B to Q (clear) | 7 x 7 | 0 | 0 |  | 1.98% (0.62 ps), fall_transition at 2507.4 ps, 12.2 fF |
| ff | sg13g2_sdfrbp_1 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 1.18% (1.47 ps), cell_fall at 57.6 ps, 1.0 fF |
| ff | sg13g2_sdfrbp_1 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.33% (0.67 ps), fall_transition at 96.6 ps, 3.8 fF |
| ff | sg13g2_sdfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.12% (5.16 ps), cell_fall at 1885.2 ps, 1.0 fF |
| ff | sg13g2_sdfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.34% (0.77 ps), rise_transition at 18.6 ps, 3.8 fF |
| ff | sg13g2_dlhq_1 | GATE to Q (rising_edge) | 7 x 8 | 0 | 1 | rise_transition 1 | 2.86% (0.71 ps), rise_transition at 2507.4 ps, 6.6 fF |
| ff | sg13g2_dlhq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 3.18% (1.20 ps), rise_transition at 2507.4 ps, 12.2 fF |
| ff | sg13g2_dllrq_1 | GATE_N to Q (falling_edge) | 7 x 7 | 0 | 0 |  | 2.01% (0.66 ps), fall_transition at 2507.4 ps, 12.2 fF |
| ff | sg13g2_dllrq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 1.71% (2.05 ps), cell_fall at 57.6 ps, 1.0 fF |
| ff | sg13g2_dllrq_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.34% (1.51 ps), fall_transition at 1263.0 ps, 17.8 fF |
| ff | sg13g2_dllrq_1 | RESET_B to Q (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 1.55% (0.95 ps), rise_transition at 2507.4 ps, 3.8 fF |
| sf | sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 2.10% (0.54 ps), rise_transition at 18.6 ps, 3.8 fF |
| sf | sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.85% (1.24 ps), fall_transition at 18.6 ps, 3.8 fF |
| sf | sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.48% (8.50 ps), cell_fall at 1885.2 ps, 1.0 fF |
| sf | sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.90% (1.47 ps), rise_transition at 18.6 ps, 3.8 fF |
| sf | sg13g2_dfrbp_2 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 1, rise_transition 1 | 1.53% (0.39 ps), rise_transition at 329.4 ps, 3.8 fF |
| sf | sg13g2_dfrbp_2 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 1, rise_transition of Q 1 | 1.54% (0.57 ps), fall_transition at 329.4 ps, 3.8 fF |
| sf | sg13g2_dfrbp_2 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.41% (8.52 ps), cell_fall at 1885.2 ps, 1.0 fF |
| sf | sg13g2_dfrbp_2 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 1.57% (8.47 ps), cell_rise at 1885.2 ps, 1.0 fF |
| sf | sg13g2_dfrbpq_1 | CLK to Q (rising_edge) | 7 x 8 | 0 | 1 | rise_transition 1 | 3.44% (1.16 ps), rise_transition at 2507.4 ps, 6.6 fF |
| sf | sg13g2_dfrbpq_1 | RESET_B to Q (clear) | 7 x 7 | 0 | 0 |  | 1.74% (0.87 ps), fall_transition at 2507.4 ps, 12.2 fF |
| sf | sg13g2_sdfrbp_1 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 0.95% (5.25 ps), cell_rise at 1885.2 ps, 1.0 fF |
| sf | sg13g2_sdfrbp_1 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.36% (0.99 ps), fall_transition at 18.6 ps, 3.8 fF |
| sf | sg13g2_sdfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.49% (8.51 ps), cell_fall at 1885.2 ps, 1.0 fF |
| sf | sg13g2_sdfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.45% (1.20 ps), rise_transition at 18.6 ps, 3.8 fF |
| sf | sg13g2_dlhq_1 | GATE to Q (rising_edge) | 7 x 8 | 0 | 1 | rise_transition 1 | 2.73% (0.92 ps), rise_transition at 2507.4 ps, 6.6 fF |
| sf | sg13g2_dlhq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 2.93% (1.53 ps), rise_transition at 2507.4 ps, 12.2 fF |
| sf | sg13g2_dllrq_1 | GATE_N to Q (falling_edge) | 7 x 7 | 0 | 0 |  | 2.01% (1.13 ps), rise_transition at 2507.4 ps, 12.2 fF |
| sf | sg13g2_dllrq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 1.63% (0.91 ps), rise_transition at 2507.4 ps, 12.2 fF |
| sf | sg13g2_dllrq_1 | RESET_B to Q (clear) | 8 x 9 | 1 | 2 | cell_fall 1, fall_transition 2 | 2.50% (2.69 ps), fall_transition at 2507.4 ps, 17.8 fF |
| sf | sg13g2_dllrq_1 | RESET_B to Q (preset) | 7 x 7 | 0 | 0 |  | 2.69% (7.51 ps), cell_rise at 640.8 ps, 12.2 fF |
| fs | sg13g2_dfrbp_1 | CLK to Q (rising_edge) | 7 x 10 | 0 | 3 | fall_transition of Q_N 3 | 1.41% (4.95 ps), cell_fall at 1885.2 ps, 1.0 fF |
| fs | sg13g2_dfrbp_1 | CLK to Q_N (rising_edge) | 7 x 10 | 0 | 3 | fall_transition 3 | 1.57% (4.97 ps), cell_rise at 1885.2 ps, 1.0 fF |
| fs | sg13g2_dfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.14% (8.58 ps), cell_fall at 1885.2 ps, 1.0 fF |
| fs | sg13g2_dfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.33% (1.16 ps), rise_transition at 174.0 ps, 3.8 fF |
| fs | sg13g2_dfrbp_2 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 1.31% (4.99 ps), cell_fall at 1885.2 ps, 1.0 fF |
| fs | sg13g2_dfrbp_2 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 1.64% (0.67 ps), fall_transition at 640.8 ps, 3.8 fF |
| fs | sg13g2_dfrbp_2 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 1, fall_transition 1 | 2.02% (0.51 ps), fall_transition at 96.6 ps, 3.8 fF |
| fs | sg13g2_dfrbp_2 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 1, fall_transition of Q 1 | 1.41% (0.60 ps), rise_transition at 96.6 ps, 3.8 fF |
| fs | sg13g2_sdfrbp_1 | CLK to Q (rising_edge) | 7 x 9 | 0 | 2 | fall_transition of Q_N 2 | 1.41% (4.95 ps), cell_fall at 1885.2 ps, 1.0 fF |
| fs | sg13g2_sdfrbp_1 | CLK to Q_N (rising_edge) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.65% (1.18 ps), fall_transition at 174.0 ps, 3.8 fF |
| fs | sg13g2_sdfrbp_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | rise_transition of Q_N 2 | 1.14% (8.58 ps), cell_fall at 1885.2 ps, 1.0 fF |
| fs | sg13g2_sdfrbp_1 | RESET_B to Q_N (preset) | 7 x 9 | 0 | 2 | rise_transition 2 | 2.05% (0.99 ps), rise_transition at 640.8 ps, 3.8 fF |
| fs | sg13g2_dlhq_1 | GATE to Q (rising_edge) | 7 x 7 | 0 | 0 |  | 2.67% (1.71 ps), rise_transition at 2507.4 ps, 12.2 fF |
| fs | sg13g2_dlhq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 1.85% (1.18 ps), rise_transition at 2507.4 ps, 12.2 fF |
| fs | sg13g2_dllrq_1 | GATE_N to Q (falling_edge) | 7 x 7 | 0 | 0 |  | 1.78% (1.20 ps), rise_transition at 2507.4 ps, 12.2 fF |
| fs | sg13g2_dllrq_1 | D to Q (combinational) | 7 x 7 | 0 | 0 |  | 1.91% (1.28 ps), rise_transition at 18.6 ps, 12.2 fF |
| fs | sg13g2_dllrq_1 | RESET_B to Q (clear) | 7 x 9 | 0 | 2 | fall_transition 2 | 2.61% (2.81 ps), fall_transition at 2507.4 ps, 17.8 fF |
| fs | sg13g2_dllrq_1 | RESET_B to Q (preset) | 7 x 9 | 0 | 2 | cell_rise 1, rise_transition 1 | 2.48% (2.01 ps), rise_transition at 2507.4 ps, 3.8 fF |

## Constraint grid points and our check between them

A constraint group's tables share one grid, so a point asked for by one table is added to both. Each table is bisected at the middle of every interval of one row and one column (every interval of a pulse width's index) and compared with bilinear interpolation. The error given is the worst of the two tables, at the constrained pin's slew and then the related pin's.

| Corner | Cell | Constraint | Grid | Constrained slews added | Related slews added | Asked for by | Our worst error between points | Result |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 8 x 11 | 4 | 7 | fall_constraint 8, rise_constraint 3 | 2.74% (1.39 ps), fall_constraint at 18.6 ps and 205.3 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 11 x 7 | 7 | 3 | rise_constraint 3, fall_constraint 7 | 34.30% (1.08 ps), rise_constraint at 205.3 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.90% (5.18 ps), rise_constraint at 889.7 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 2.60% (2.04 ps), rise_constraint at 391.9 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 3.64% (5.66 ps), fall_constraint at 111.9 ps | passed |
| tt | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.46% (8.60 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 8 x 11 | 4 | 7 | fall_constraint 9, rise_constraint 2 | 2.83% (1.44 ps), fall_constraint at 18.6 ps and 205.3 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 10 x 7 | 6 | 3 | rise_constraint 3, fall_constraint 6 | 2.95% (1.55 ps), fall_constraint at 1076.3 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.92% (5.25 ps), rise_constraint at 889.7 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.97% (5.17 ps), rise_constraint at 889.7 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 1, fall_constraint 2 | 3.47% (5.40 ps), fall_constraint at 111.9 ps | passed |
| tt | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.74% (9.55 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 8 x 11 | 4 | 7 | fall_constraint 9, rise_constraint 2 | 2.99% (1.46 ps), fall_constraint at 18.6 ps and 205.3 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 10 x 7 | 6 | 3 | rise_constraint 3, fall_constraint 6 | 2.65% (1.16 ps), fall_constraint at 1076.3 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.92% (5.22 ps), rise_constraint at 889.7 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 2.64% (2.01 ps), rise_constraint at 391.9 ps and 2507.4 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 6.73% (6.23 ps), rise_constraint at 49.7 ps | missed by rise_constraint |
| tt | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.18% (7.62 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 9 x 10 | 5 | 6 | fall_constraint 9, rise_constraint 2 | 2.65% (1.89 ps), fall_constraint at 18.6 ps and 703.0 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 9 x 10 | 5 | 6 | fall_constraint 9, rise_constraint 2 | 2.97% (1.43 ps), fall_constraint at 205.3 ps and 2507.4 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 9 x 10 | 5 | 6 | fall_constraint 9, rise_constraint 2 | 2.77% (1.08 ps), fall_constraint at 80.8 ps and 2507.4 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 10 x 10 | 6 | 6 | fall_constraint 10, rise_constraint 2 | 2.81% (2.92 ps), rise_constraint at 18.6 ps and 80.8 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 7 x 8 | 3 | 4 | fall_constraint 3, rise_constraint 4 | 2.62% (5.50 ps), fall_constraint at 18.6 ps and 80.8 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 11 x 10 | 7 | 6 | rise_constraint 5, fall_constraint 8 | 2.75% (3.06 ps), rise_constraint at 18.6 ps and 80.8 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.98% (5.33 ps), rise_constraint at 889.7 ps and 2507.4 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 2.96% (5.11 ps), rise_constraint at 889.7 ps and 2507.4 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 3.44% (3.90 ps), rise_constraint at 49.7 ps | passed |
| tt | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.45% (8.56 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_dlhq_1 | GATE to D (setup_falling) | 10 x 9 | 6 | 5 | fall_constraint 11 | 2.99% (1.98 ps), fall_constraint at 1263.0 ps and 703.0 ps | passed |
| tt | sg13g2_dlhq_1 | GATE to D (hold_falling) | 12 x 10 | 8 | 6 | fall_constraint 12, rise_constraint 2 | 5.49% (1.00 ps), fall_constraint at 1263.0 ps and 1076.3 ps | passed |
| tt | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 6.78% (5.86 ps), rise_constraint at 49.7 ps | missed by rise_constraint |
| tt | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 11 x 10 | 7 | 6 | rise_constraint 13 | 3.28% (1.14 ps), rise_constraint at 516.4 ps and 1076.3 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 11 x 10 | 7 | 6 | rise_constraint 13 | 3.81% (0.96 ps), rise_constraint at 516.4 ps and 1076.3 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 8 x 11 | 4 | 7 | rise_constraint 11 | 2.91% (3.36 ps), rise_constraint at 2507.4 ps and 80.8 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 8 x 11 | 4 | 7 | rise_constraint 11 | 2.39% (3.18 ps), rise_constraint at 80.8 ps and 516.4 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 10.14% (10.38 ps), fall_constraint at 49.7 ps | missed by fall_constraint |
| tt | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.92% (2.81 ps), fall_constraint at 267.5 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 6 x 11 | 2 | 7 | fall_constraint 6, rise_constraint 3 | 2.53% (12.20 ps), fall_constraint at 1885.2 ps and 1263.0 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 10 x 10 | 6 | 6 | rise_constraint 3, fall_constraint 9 | 6.18% (1.11 ps), fall_constraint at 516.4 ps and 1076.3 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.50% (1.09 ps), rise_constraint at 18.6 ps and 1574.1 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 7 x 8 | 3 | 4 | rise_constraint 7 | 2.96% (4.43 ps), rise_constraint at 18.6 ps and 80.8 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 1, fall_constraint 2 | 2.32% (5.34 ps), rise_constraint at 80.8 ps | passed |
| ss | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.34% (9.58 ps), fall_constraint at 267.5 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 6 x 10 | 2 | 6 | fall_constraint 6, rise_constraint 2 | 3.67% (1.15 ps), rise_constraint at 18.6 ps and 1574.1 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 10 x 8 | 6 | 4 | rise_constraint 2, fall_constraint 8 | 2.72% (1.72 ps), fall_constraint at 516.4 ps and 703.0 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.85% (1.25 ps), rise_constraint at 18.6 ps and 1574.1 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 3.00% (4.36 ps), rise_constraint at 18.6 ps and 80.8 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 2.71% (3.70 ps), rise_constraint at 49.7 ps | passed |
| ss | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.28% (9.33 ps), fall_constraint at 267.5 ps | passed |
| ss | sg13g2_dlhq_1 | GATE to D (setup_falling) | 10 x 11 | 6 | 7 | fall_constraint 12, rise_constraint 1 | 2.53% (1.82 ps), fall_constraint at 1574.1 ps and 1263.0 ps | passed |
| ss | sg13g2_dlhq_1 | GATE to D (hold_falling) | 12 x 10 | 8 | 6 | fall_constraint 13, rise_constraint 1 | 2.17% (2.04 ps), fall_constraint at 516.4 ps and 1574.1 ps | passed |
| ss | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 3.00% (3.83 ps), rise_constraint at 49.7 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 10 x 9 | 6 | 5 | rise_constraint 11 | 2.98% (2.88 ps), rise_constraint at 516.4 ps and 703.0 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 10 x 12 | 6 | 8 | rise_constraint 13, fall_constraint 1 | 2.39% (1.86 ps), rise_constraint at 391.9 ps and 2507.4 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 8 x 10 | 4 | 6 | rise_constraint 10 | 4.48% (1.13 ps), rise_constraint at 2507.4 ps and 1076.3 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 8 x 10 | 4 | 6 | rise_constraint 10 | 2.66% (1.34 ps), rise_constraint at 2507.4 ps and 1076.3 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 1.16% (2.12 ps), fall_constraint at 111.9 ps | passed |
| ss | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 1.93% (2.60 ps), fall_constraint at 49.7 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 11 x 10 | 7 | 6 | rise_constraint 4, fall_constraint 9 | 3.14% (2.15 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 13 x 7 | 9 | 3 | rise_constraint 5, fall_constraint 7 | 2.27% (2.02 ps), fall_constraint at 1574.1 ps and 2507.4 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.87% (2.12 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 7 | 2 | 3 | rise_constraint 5 | 3.22% (1.88 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 8.32% (6.67 ps), rise_constraint at 49.7 ps | missed by rise_constraint, fall_constraint |
| ff | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.42% (1.31 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 11 x 10 | 7 | 6 | rise_constraint 4, fall_constraint 9 | 3.10% (2.07 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 13 x 7 | 9 | 3 | rise_constraint 5, fall_constraint 7 | 2.71% (2.62 ps), fall_constraint at 516.4 ps and 143.0 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 2.85% (2.05 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 3.30% (1.94 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 5.97% (5.46 ps), fall_constraint at 49.7 ps | missed by fall_constraint |
| ff | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.84% (2.60 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 11 x 10 | 7 | 6 | rise_constraint 4, fall_constraint 9 | 3.12% (2.17 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 12 x 7 | 8 | 3 | rise_constraint 5, fall_constraint 6 | 3.52% (0.97 ps), fall_constraint at 1076.3 ps and 2507.4 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 3.02% (2.27 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 3.29% (1.88 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 7.60% (5.45 ps), rise_constraint at 49.7 ps | missed by rise_constraint, fall_constraint |
| ff | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.34% (3.04 ps), fall_constraint at 889.7 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 9 x 10 | 5 | 6 | fall_constraint 9, rise_constraint 2 | 4.67% (1.18 ps), fall_constraint at 18.6 ps and 1574.1 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 10 x 9 | 6 | 5 | fall_constraint 8, rise_constraint 3 | 7.11% (1.14 ps), fall_constraint at 18.6 ps and 391.9 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 10 x 10 | 6 | 6 | fall_constraint 9, rise_constraint 3 | 5.10% (1.13 ps), fall_constraint at 18.6 ps and 1574.1 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 10 x 9 | 6 | 5 | fall_constraint 8, rise_constraint 3 | 7.23% (1.16 ps), fall_constraint at 18.6 ps and 391.9 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 8 x 8 | 4 | 4 | rise_constraint 6, fall_constraint 2 | 2.88% (5.96 ps), rise_constraint at 1885.2 ps and 2507.4 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 10 x 9 | 6 | 5 | rise_constraint 5, fall_constraint 6 | 4.91% (1.15 ps), fall_constraint at 18.6 ps and 391.9 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.88% (2.15 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 3.81% (1.17 ps), rise_constraint at 18.6 ps and 391.9 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 7.98% (6.38 ps), rise_constraint at 49.7 ps | missed by rise_constraint |
| ff | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.45% (1.39 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dlhq_1 | GATE to D (setup_falling) | 10 x 8 | 6 | 4 | fall_constraint 10 | 3.53% (1.48 ps), fall_constraint at 49.7 ps and 516.4 ps | passed |
| ff | sg13g2_dlhq_1 | GATE to D (hold_falling) | 10 x 11 | 6 | 7 | fall_constraint 13 | 3.79% (1.81 ps), fall_constraint at 49.7 ps and 516.4 ps | passed |
| ff | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 4 | 0 | 0 | none | 0.50% (1.36 ps), rise_constraint at 267.5 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 7.99% (1.10 ps), rise_constraint at 703.0 ps and 2507.4 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 9 x 10 | 5 | 6 | rise_constraint 11 | 2.90% (1.13 ps), rise_constraint at 205.3 ps and 2507.4 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 3.39% (1.70 ps), rise_constraint at 1263.0 ps and 49.7 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 9 x 10 | 5 | 6 | rise_constraint 11 | 2.96% (2.32 ps), rise_constraint at 2507.4 ps and 49.7 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 4 | 0 | 0 | none | 2.73% (7.62 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.31% (0.86 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 12 x 9 | 8 | 5 | rise_constraint 4, fall_constraint 9 | 3.51% (1.11 ps), fall_constraint at 516.4 ps and 1076.3 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 11 x 9 | 7 | 5 | rise_constraint 6, fall_constraint 6 | 8.18% (1.00 ps), rise_constraint at 205.3 ps and 1263.0 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 7 x 8 | 3 | 4 | rise_constraint 7 | 2.44% (2.05 ps), rise_constraint at 18.6 ps and 1885.2 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 5 x 8 | 1 | 4 | rise_constraint 5 | 2.62% (5.21 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 4.42% (5.04 ps), rise_constraint at 49.7 ps | passed |
| sf | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.23% (7.47 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 12 x 9 | 8 | 5 | rise_constraint 4, fall_constraint 9 | 3.42% (1.09 ps), fall_constraint at 516.4 ps and 1076.3 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 12 x 9 | 8 | 5 | rise_constraint 6, fall_constraint 7 | 2.56% (1.32 ps), fall_constraint at 516.4 ps and 391.9 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 2.88% (2.08 ps), rise_constraint at 703.0 ps and 2507.4 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 8 x 8 | 4 | 4 | rise_constraint 8 | 2.67% (5.38 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 3.67% (5.34 ps), fall_constraint at 111.9 ps | passed |
| sf | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.61% (8.71 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 11 x 9 | 7 | 5 | rise_constraint 3, fall_constraint 9 | 2.82% (2.61 ps), rise_constraint at 143.0 ps and 2507.4 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 11 x 7 | 7 | 3 | rise_constraint 4, fall_constraint 6 | 2.92% (1.76 ps), fall_constraint at 1574.1 ps and 1263.0 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 4.98% (1.01 ps), rise_constraint at 18.6 ps and 703.0 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.68% (5.25 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 6.20% (5.91 ps), rise_constraint at 49.7 ps | missed by rise_constraint |
| sf | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 1.85% (6.22 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 11 x 9 | 7 | 5 | rise_constraint 4, fall_constraint 8 | 2.73% (4.96 ps), rise_constraint at 18.6 ps and 80.8 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 11 x 8 | 7 | 4 | fall_constraint 10, rise_constraint 1 | 4.43% (0.87 ps), fall_constraint at 516.4 ps and 1574.1 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 11 x 9 | 7 | 5 | rise_constraint 4, fall_constraint 8 | 8.02% (1.12 ps), fall_constraint at 1076.3 ps and 2507.4 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 11 x 8 | 7 | 4 | fall_constraint 10, rise_constraint 1 | 3.12% (0.77 ps), fall_constraint at 609.7 ps and 1263.0 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 11 x 8 | 7 | 4 | fall_constraint 8, rise_constraint 3 | 2.53% (1.85 ps), fall_constraint at 703.0 ps and 2507.4 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 10 x 8 | 6 | 4 | rise_constraint 5, fall_constraint 5 | 3.00% (1.01 ps), rise_constraint at 1076.3 ps and 2507.4 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 7 x 8 | 3 | 4 | rise_constraint 7 | 2.68% (2.23 ps), rise_constraint at 143.0 ps and 2507.4 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.65% (5.29 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 4.30% (4.88 ps), rise_constraint at 49.7 ps | passed |
| sf | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.23% (7.46 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dlhq_1 | GATE to D (setup_falling) | 11 x 10 | 7 | 6 | fall_constraint 13 | 2.80% (2.19 ps), fall_constraint at 2507.4 ps and 391.9 ps | passed |
| sf | sg13g2_dlhq_1 | GATE to D (hold_falling) | 11 x 11 | 7 | 7 | fall_constraint 14 | 3.70% (1.12 ps), fall_constraint at 391.9 ps and 1263.0 ps | passed |
| sf | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 4 | 0 | 0 | none | 2.78% (8.39 ps), rise_constraint at 267.5 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 8 x 10 | 4 | 6 | rise_constraint 10 | 3.81% (1.20 ps), rise_constraint at 1574.1 ps and 2507.4 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 11 x 9 | 7 | 5 | fall_constraint 4, rise_constraint 8 | 2.83% (1.28 ps), rise_constraint at 516.4 ps and 1574.1 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 7 x 9 | 3 | 5 | rise_constraint 8 | 2.91% (1.89 ps), rise_constraint at 1885.2 ps and 516.4 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 8 x 8 | 4 | 4 | rise_constraint 8 | 6.36% (1.00 ps), rise_constraint at 2507.4 ps and 1574.1 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 11.14% (10.50 ps), fall_constraint at 49.7 ps | missed by fall_constraint |
| sf | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.43% (1.27 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 7 x 12 | 3 | 8 | fall_constraint 9, rise_constraint 2 | 2.99% (1.20 ps), fall_constraint at 18.6 ps and 2196.3 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 9 x 10 | 5 | 6 | fall_constraint 7, rise_constraint 4 | 3.20% (1.18 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.17% (5.11 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.75% (6.09 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 2.86% (4.73 ps), fall_constraint at 111.9 ps | passed |
| fs | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.26% (8.28 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 7 x 12 | 3 | 8 | fall_constraint 9, rise_constraint 2 | 2.93% (1.18 ps), fall_constraint at 18.6 ps and 2196.3 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 8 x 10 | 4 | 6 | fall_constraint 6, rise_constraint 4 | 3.30% (1.20 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.19% (5.17 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.69% (2.34 ps), rise_constraint at 18.6 ps and 49.7 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 2, fall_constraint 1 | 2.93% (4.68 ps), rise_constraint at 111.9 ps | passed |
| fs | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.49% (9.11 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 6 x 9 | 2 | 5 | rise_constraint 4, fall_constraint 3 | 2.30% (6.51 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 6 x 9 | 2 | 5 | fall_constraint 6, rise_constraint 1 | 5.42% (1.19 ps), fall_constraint at 80.8 ps and 2507.4 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 6 x 9 | 2 | 5 | rise_constraint 4, fall_constraint 3 | 2.32% (6.58 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 7 x 9 | 3 | 5 | fall_constraint 7, rise_constraint 1 | 2.83% (1.76 ps), fall_constraint at 18.6 ps and 391.9 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 6 x 7 | 2 | 3 | rise_constraint 2, fall_constraint 3 | 2.18% (6.14 ps), rise_constraint at 889.7 ps and 1263.0 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 7 x 9 | 3 | 5 | rise_constraint 4, fall_constraint 4 | 2.98% (1.59 ps), fall_constraint at 18.6 ps and 703.0 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 5 x 9 | 1 | 5 | rise_constraint 6 | 2.63% (2.73 ps), rise_constraint at 143.0 ps and 1263.0 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 5 x 8 | 1 | 4 | rise_constraint 5 | 2.90% (2.71 ps), rise_constraint at 143.0 ps and 1263.0 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 2.76% (3.12 ps), rise_constraint at 49.7 ps | passed |
| fs | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.21% (8.10 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_dlhq_1 | GATE to D (setup_falling) | 8 x 9 | 4 | 5 | fall_constraint 9 | 2.89% (1.24 ps), fall_constraint at 1574.1 ps and 1263.0 ps | passed |
| fs | sg13g2_dlhq_1 | GATE to D (hold_falling) | 12 x 9 | 8 | 5 | rise_constraint 8, fall_constraint 5 | 2.78% (2.21 ps), fall_constraint at 1263.0 ps and 703.0 ps | passed |
| fs | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 6.77% (5.77 ps), rise_constraint at 49.7 ps | missed by rise_constraint |
| fs | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 10 x 14 | 6 | 10 | rise_constraint 16 | 3.38% (2.83 ps), fall_constraint at 18.6 ps and 49.7 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 11 x 12 | 7 | 8 | rise_constraint 15 | 3.12% (1.19 ps), rise_constraint at 18.6 ps and 1574.1 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 12 | 5 | 8 | rise_constraint 13 | 6.65% (1.55 ps), rise_constraint at 2507.4 ps and 49.7 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 4.25% (1.39 ps), rise_constraint at 49.7 ps and 18.6 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 7.51% (8.39 ps), fall_constraint at 49.7 ps | missed by fall_constraint |
| fs | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 1.58% (4.97 ps), fall_constraint at 267.5 ps | passed |

## Setup against release 2 (c)

At the reference slews (18.6 ps on both pins) and 1 fF, each setup must lie above the metastable offset of release 2 (c) for the same data edge, and for a flip-flop within 2 ps of the offset at which the clock-to-Q of release 2 (c)'s own capturing runs, interpolated linearly in ln d, reaches the 10% push-out. For a flip-flop, release 2 (c)'s bench is also run afresh at our setup, and the last column gives its push-out there.

| Corner | Cell | Data edge | Setup (ps) | Metastable offset (ps) | Offset from release 2 (c)'s runs (ps) | Difference (ps) | Result | Push-out of release 2 (c)'s bench at our setup |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | rise | 120.53 | 93.7 | 121.7 | -1.16 | passed | 9.87% |
| tt | sg13g2_dfrbp_1 | fall | 118.92 | 97.3 | 122.9 | -4.01 | missed | 9.85% |
| tt | sg13g2_dfrbp_2 | rise | 116.99 | 95.0 | 118.7 | -1.68 | passed | 9.87% |
| tt | sg13g2_dfrbp_2 | fall | 118.95 | 99.0 | 123.1 | -4.12 | missed | 9.84% |
| tt | sg13g2_dfrbpq_1 | rise | 123.70 | 91.6 | 123.8 | -0.15 | passed | 9.90% |
| tt | sg13g2_dfrbpq_1 | fall | 117.41 | 94.2 | 120.9 | -3.49 | missed | 9.89% |
| tt | sg13g2_sdfrbp_1 | rise | 199.75 | 172.6 | 200.8 | -1.02 | passed | 9.82% |
| tt | sg13g2_sdfrbp_1 | fall | 221.78 | 199.9 | 225.7 | -3.91 | missed | 9.79% |
| tt | sg13g2_dlhq_1 | rise | 95.82 | 92.6 |  |  | passed |  |
| tt | sg13g2_dlhq_1 | fall | 44.21 | 38.0 |  |  | passed |  |
| tt | sg13g2_dllrq_1 | rise | 82.82 | 75.9 |  |  | passed |  |
| tt | sg13g2_dllrq_1 | fall | 91.11 | 85.9 |  |  | passed |  |
| ss | sg13g2_dfrbp_2 | rise | 201.80 | 162.0 | 200.9 | +0.87 | passed | 9.12% |
| ss | sg13g2_dfrbp_2 | fall | 194.08 | 157.3 | 197.8 | -3.74 | missed | 9.18% |
| ss | sg13g2_dfrbpq_1 | rise | 212.14 | 156.6 | 218.3 | -6.17 | missed | 8.75% |
| ss | sg13g2_dfrbpq_1 | fall | 191.96 | 150.4 | 207.1 | -15.15 | missed | 9.52% |
| ss | sg13g2_dlhq_1 | rise | 152.75 | 145.4 |  |  | passed |  |
| ss | sg13g2_dlhq_1 | fall | 74.23 | 62.0 |  |  | passed |  |
| ss | sg13g2_dllrq_1 | rise | 131.09 | 116.9 |  |  | passed |  |
| ss | sg13g2_dllrq_1 | fall | 147.63 | 137.9 |  |  | passed |  |
| ff | sg13g2_dfrbp_1 | rise | 79.50 | 62.1 | 81.3 | -1.81 | passed | 9.97% |
| ff | sg13g2_dfrbp_1 | fall | 71.34 | 59.0 | 75.1 | -3.76 | missed | 10.01% |
| ff | sg13g2_dfrbp_2 | rise | 77.31 | 62.9 | 78.7 | -1.39 | passed | 9.97% |
| ff | sg13g2_dfrbp_2 | fall | 71.22 | 60.1 | 74.3 | -3.06 | missed | 10.04% |
| ff | sg13g2_dfrbpq_1 | rise | 81.19 | 60.8 | 83.2 | -1.99 | passed | 9.95% |
| ff | sg13g2_dfrbpq_1 | fall | 70.35 | 57.1 | 75.1 | -4.71 | missed | 10.02% |
| ff | sg13g2_sdfrbp_1 | rise | 133.04 | 115.6 | 134.8 | -1.74 | passed | 9.93% |
| ff | sg13g2_sdfrbp_1 | fall | 136.10 | 123.7 | 140.3 | -4.15 | missed | 9.96% |
| ff | sg13g2_dlhq_1 | rise | 62.52 | 61.3 |  |  | passed |  |
| ff | sg13g2_dlhq_1 | fall | 30.59 | 27.2 |  |  | passed |  |
| ff | sg13g2_dllrq_1 | rise | 52.49 | 49.6 |  |  | passed |  |
| ff | sg13g2_dllrq_1 | fall | 60.87 | 58.1 |  |  | passed |  |
| sf | sg13g2_dfrbp_1 | rise | 125.31 | 97.9 | 126.4 | -1.08 | passed | 9.87% |
| sf | sg13g2_dfrbp_1 | fall | 108.22 | 86.6 | 112.0 | -3.82 | missed | 9.92% |
| sf | sg13g2_dfrbp_2 | rise | 122.12 | 99.0 | 123.7 | -1.61 | passed | 9.88% |
| sf | sg13g2_dfrbp_2 | fall | 108.10 | 88.3 | 112.1 | -3.97 | missed | 9.94% |
| sf | sg13g2_dfrbpq_1 | rise | 127.39 | 95.8 | 127.8 | -0.39 | passed | 9.95% |
| sf | sg13g2_dfrbpq_1 | fall | 106.92 | 83.5 | 110.2 | -3.25 | missed | 9.92% |
| sf | sg13g2_sdfrbp_1 | rise | 206.97 | 179.3 | 207.9 | -0.94 | passed | 9.81% |
| sf | sg13g2_sdfrbp_1 | fall | 206.77 | 184.9 | 210.5 | -3.70 | missed | 9.85% |
| sf | sg13g2_dlhq_1 | rise | 91.41 | 88.5 |  |  | passed |  |
| sf | sg13g2_dlhq_1 | fall | 48.64 | 41.8 |  |  | passed |  |
| sf | sg13g2_dllrq_1 | rise | 75.13 | 68.5 |  |  | passed |  |
| sf | sg13g2_dllrq_1 | fall | 91.66 | 86.5 |  |  | passed |  |
| fs | sg13g2_dfrbp_1 | rise | 117.07 | 90.2 | 118.2 | -1.15 | passed | 9.89% |
| fs | sg13g2_dfrbp_1 | fall | 127.36 | 105.6 | 131.5 | -4.09 | missed | 9.78% |
| fs | sg13g2_dfrbp_2 | rise | 113.14 | 91.4 | 114.9 | -1.78 | passed | 9.91% |
| fs | sg13g2_dfrbp_2 | fall | 127.55 | 107.4 | 131.8 | -4.23 | missed | 9.75% |
| fs | sg13g2_sdfrbp_1 | rise | 194.46 | 167.3 | 195.4 | -0.97 | passed | 9.82% |
| fs | sg13g2_sdfrbp_1 | fall | 232.68 | 210.7 | 236.7 | -3.98 | missed | 9.70% |
| fs | sg13g2_dlhq_1 | rise | 100.48 | 97.0 |  |  | passed |  |
| fs | sg13g2_dlhq_1 | fall | 40.85 | 35.2 |  |  | passed |  |
| fs | sg13g2_dllrq_1 | rise | 89.80 | 82.8 |  |  | passed |  |
| fs | sg13g2_dllrq_1 | fall | 90.63 | 85.5 |  |  | passed |  |

## Metastability attributes

| Corner | Cell | Edge | tau (ps) | T0 (ps) | tau_s (ps) | K | t_high (ps) | K's growth a tau |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | rise | 63.7 | 320.7 | 88.6 | 0.7274 | 1134.6 | +4.88% |
| tt | sg13g2_dfrbp_1 | fall (quick look) | 64.7 | 326.1 | 87.0 | 0.4961 | 1129.4 | +2.51% |
| tt | sg13g2_dfrbp_2 | rise | 64.8 | 544.0 | 105.8 | 0.7018 | 1193.1 | +4.43% |
| tt | sg13g2_dfrbp_2 | fall (quick look) | 65.5 | 509.5 | 104.0 | 0.2715 | 941.6 | +0.86% |
| tt | sg13g2_dfrbpq_1 | rise | 61.5 | 243.7 | 66.1 | 1.009 | 1068.5 | +3.72% |
| tt | sg13g2_dfrbpq_1 | fall (quick look) | 62.8 | 252.7 | 65.4 | 0.7661 | 1084.2 | -0.04% |
| tt | sg13g2_sdfrbp_1 | rise | 63.7 | 328.8 | 86.1 | 0.84 | 1136.1 | +4.28% |
| tt | sg13g2_sdfrbp_1 | fall (quick look) | 64.6 | 342.1 | 83.6 | 0.6026 | 1128.0 | +1.72% |
| tt | sg13g2_dlhq_1 | rise (quick look) | 61.7 | 32.3 |  | | |  |
| tt | sg13g2_dlhq_1 | fall | 61.1 | 29.3 |  | | |  |
| tt | sg13g2_dllrq_1 | rise (quick look) | 65.9 | 61.4 |  | | |  |
| tt | sg13g2_dllrq_1 | fall | 65.8 | 18.8 |  | | |  |
| ss | sg13g2_dfrbp_2 | rise | 117.5 | 620.7 | 201.3 | 0.6081 | 2107.0 | +5.41% |
| ss | sg13g2_dfrbp_2 | fall (quick look) | 119.3 | 566.2 | 198.5 | 0.2809 | 2086.2 | +0.99% |
| ss | sg13g2_dfrbpq_1 | rise | 112.8 | 308.2 | 126.5 | 0.766 | 1923.9 | +4.73% |
| ss | sg13g2_dfrbpq_1 | fall (quick look) | 114.9 | 345.3 | 125.7 | 0.6065 | 1948.6 | +1.01% |
| ss | sg13g2_dlhq_1 | rise (quick look) | 116.9 | 36.8 |  | | |  |
| ss | sg13g2_dlhq_1 | fall | 117.0 | 36.2 |  | | |  |
| ss | sg13g2_dllrq_1 | rise (quick look) | 124.4 | 62.2 |  | | |  |
| ss | sg13g2_dllrq_1 | fall | 125.0 | 24.7 |  | | |  |
| ff | sg13g2_dfrbp_1 | rise | 36.7 | 274.5 | 48.7 | 0.8232 | 669.0 | +4.72% |
| ff | sg13g2_dfrbp_1 | fall (quick look) | 37.3 | 311.4 | 47.4 | 0.5058 | 668.5 | +2.62% |
| ff | sg13g2_dfrbp_2 | rise | 37.6 | 502.1 | 58.0 | 0.8403 | 709.2 | +4.89% |
| ff | sg13g2_dfrbp_2 | fall (quick look) | 38.3 | 414.2 | 56.9 | 0.2958 | 569.6 | +0.95% |
| ff | sg13g2_dfrbpq_1 | rise | 35.4 | 185.7 | 35.9 | 1.015 | 504.8 | +2.11% |
| ff | sg13g2_dfrbpq_1 | fall (quick look) | 36.0 | 196.5 | 35.7 | 0.9077 | 636.3 | +0.24% |
| ff | sg13g2_sdfrbp_1 | rise | 36.6 | 289.7 | 47.3 | 0.9106 | 668.6 | +3.78% |
| ff | sg13g2_sdfrbp_1 | fall (quick look) | 37.3 | 266.5 | 46.1 | 0.6926 | 668.2 | +2.57% |
| ff | sg13g2_dlhq_1 | rise (quick look) | 33.3 | 30.7 |  | | |  |
| ff | sg13g2_dlhq_1 | fall | 33.0 | 34.8 |  | | |  |
| ff | sg13g2_dllrq_1 | rise (quick look) | 36.3 | 66.0 |  | | |  |
| ff | sg13g2_dllrq_1 | fall | 36.2 | 17.9 |  | | |  |
| sf | sg13g2_dfrbp_1 | rise | 61.5 | 344.9 | 86.8 | 0.6284 | 1098.4 | +5.54% |
| sf | sg13g2_dfrbp_1 | fall (quick look) | 62.9 | 387.0 | 85.1 | 0.39 | 1103.9 | +2.31% |
| sf | sg13g2_dfrbp_2 | rise | 62.8 | 591.5 | 103.7 | 0.6517 | 1156.6 | +4.91% |
| sf | sg13g2_dfrbp_2 | fall (quick look) | 63.9 | 573.1 | 101.7 | 0.2245 | 923.5 | -1.36% |
| sf | sg13g2_dfrbpq_1 | rise | 59.7 | 250.7 | 63.8 | 0.9159 | 1039.7 | +4.36% |
| sf | sg13g2_dfrbpq_1 | fall (quick look) | 61.1 | 312.2 | 64.0 | 0.5901 | 1058.0 | +0.09% |
| sf | sg13g2_sdfrbp_1 | rise | 61.5 | 365.8 | 84.5 | 0.7483 | 1098.8 | +4.99% |
| sf | sg13g2_sdfrbp_1 | fall (quick look) | 62.7 | 399.8 | 82.7 | 0.4706 | 1101.7 | +2.21% |
| sf | sg13g2_dlhq_1 | rise (quick look) | 60.7 | 29.2 |  | | |  |
| sf | sg13g2_dlhq_1 | fall | 60.5 | 33.2 |  | | |  |
| sf | sg13g2_dllrq_1 | rise (quick look) | 64.9 | 64.6 |  | | |  |
| sf | sg13g2_dllrq_1 | fall | 65.5 | 19.7 |  | | |  |
| fs | sg13g2_dfrbp_1 | rise | 68.4 | 254.6 | 89.8 | 0.8566 | 1208.6 | +2.35% |
| fs | sg13g2_dfrbp_1 | fall (quick look) | 69.0 | 236.3 | 87.7 | 0.7483 | 1194.7 | +2.59% |
| fs | sg13g2_dfrbp_2 | rise | 70.2 | 403.8 | 106.9 | 0.9052 | 1277.5 | +3.84% |
| fs | sg13g2_dfrbp_2 | fall (quick look) | 70.8 | 354.9 | 105.1 | 0.4782 | 1250.1 | +3.76% |
| fs | sg13g2_sdfrbp_1 | rise | 67.8 | 292.1 | 86.8 | 0.9441 | 962.4 | +2.27% |
| fs | sg13g2_sdfrbp_1 | fall (quick look) | 69.0 | 255.5 | 85.3 | 0.7779 | 1194.7 | +2.05% |
| fs | sg13g2_dlhq_1 | rise (quick look) | 62.5 | 35.2 |  | | |  |
| fs | sg13g2_dlhq_1 | fall | 61.9 | 29.3 |  | | |  |
| fs | sg13g2_dllrq_1 | rise (quick look) | 66.9 | 58.7 |  | | |  |
| fs | sg13g2_dllrq_1 | fall | 67.0 | 19.1 |  | | |  |

## Leakage and internal power

Leakage is the mean power of every source, the supply and the inputs held high, in each state that the kit lists: after 10 us in that state the run takes 6 windows of 5 us, and the first two in a row that agree within 2% give the state's leakage (the column Settled gives the latest start of such a pair over the cell's states). cell_leakage_power is their mean. An event's energy is VDD times the supply's charge over its window, less the supply's leakage and less C_load VDD^2 for each output that rises. Each bench checks one state against a DC operating point (2%), a kit state that the inputs force or, where the kit lists none, the forced state with the fewest inputs high, and one table entry at the largest load against a run with twice the window and tighter numerics (2% or 0.2 fJ).

| Corner | Cell | Runs | CPU (s) | cell_leakage_power (pW) | States | Settled (us) | DC check | Second energy run |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | 153 | 231 | 527.4 | 12 | 10 | +0.23% in !CLK&!D&!RESET_B&!Q&Q_N | -0.026 fJ of 27.19 fJ |
| tt | sg13g2_dfrbp_2 | 153 | 202 | 639.7 | 12 | 10 | +0.70% in !CLK&!D&!RESET_B&!Q&Q_N | -0.026 fJ of 33.56 fJ |
| tt | sg13g2_dfrbpq_1 | 153 | 222 | 473.8 | 12 | 10 | +0.24% in !CLK&!D&!RESET_B&!Q | -0.026 fJ of 22.48 fJ |
| tt | sg13g2_sdfrbp_1 | 228 | 1055 | 793.2 | 16 | 10 | +0.15% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.040 fJ of 26.18 fJ |
| tt | sg13g2_dlhq_1 | 133 | 84 | 343.8 | 6 | 10 | +0.03% in !D&GATE&!Q | -0.066 fJ of 20.12 fJ |
| tt | sg13g2_dllrq_1 | 200 | 167 | 373.6 | 10 | 10 | +0.45% in !RESET_B*!Q*!D*!GATE_N | -0.062 fJ of 20.04 fJ |
| ss | sg13g2_dfrbp_2 | 153 | 206 | 3177.2 | 12 | 10 | +0.01% in !CLK&!D&!RESET_B&!Q&Q_N | -0.034 fJ of 26.12 fJ |
| ss | sg13g2_dfrbpq_1 | 153 | 207 | 2354.6 | 12 | 10 | +0.02% in !CLK&!D&!RESET_B&!Q | -0.042 fJ of 17.55 fJ |
| ss | sg13g2_dlhq_1 | 133 | 69 | 1682.5 | 6 | 10 | +0.00% in !D&GATE&!Q | -0.076 fJ of 12.89 fJ |
| ss | sg13g2_dllrq_1 | 200 | 161 | 1809.1 | 10 | 10 | +0.00% in !RESET_B*!Q*!D*!GATE_N | -0.080 fJ of 12.83 fJ |
| ff | sg13g2_dfrbp_1 | 153 | 237 | 1113.7 | 12 | 10 | +0.31% in !CLK&!D&!RESET_B&!Q&Q_N | -0.024 fJ of 33.87 fJ |
| ff | sg13g2_dfrbp_2 | 153 | 214 | 1331.2 | 12 | 10 | +0.25% in !CLK&!D&!RESET_B&!Q&Q_N | -0.024 fJ of 41.37 fJ |
| ff | sg13g2_dfrbpq_1 | 153 | 241 | 1011.9 | 12 | 10 | +0.34% in !CLK&!D&!RESET_B&!Q | -0.024 fJ of 27.91 fJ |
| ff | sg13g2_sdfrbp_1 | 228 | 1102 | 1690.8 | 16 | 10 | +0.33% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.035 fJ of 32.53 fJ |
| ff | sg13g2_dlhq_1 | 133 | 81 | 720.6 | 6 | 10 | +0.04% in !D&GATE&!Q | -0.064 fJ of 25.14 fJ |
| ff | sg13g2_dllrq_1 | 200 | 172 | 814.1 | 10 | 10 | +0.31% in !RESET_B*!Q*!D*!GATE_N | -0.061 fJ of 25.03 fJ |
| sf | sg13g2_dfrbp_1 | 153 | 219 | 1001.1 | 12 | 10 | +0.35% in !CLK&!D&!RESET_B&!Q&Q_N | -0.024 fJ of 27.33 fJ |
| sf | sg13g2_dfrbp_2 | 153 | 223 | 1222.9 | 12 | 10 | +0.28% in !CLK&!D&!RESET_B&!Q&Q_N | -0.025 fJ of 32.97 fJ |
| sf | sg13g2_dfrbpq_1 | 153 | 233 | 909.6 | 12 | 10 | +0.37% in !CLK&!D&!RESET_B&!Q | -0.026 fJ of 22.57 fJ |
| sf | sg13g2_sdfrbp_1 | 228 | 1034 | 1521.0 | 16 | 10 | +0.26% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.036 fJ of 26.11 fJ |
| sf | sg13g2_dlhq_1 | 133 | 86 | 641.9 | 6 | 15 | +0.00% in !D&GATE&!Q | -0.064 fJ of 20.12 fJ |
| sf | sg13g2_dllrq_1 | 200 | 167 | 714.0 | 10 | 15 | +0.40% in !RESET_B*!Q*!D*!GATE_N | -0.060 fJ of 20.05 fJ |
| fs | sg13g2_dfrbp_1 | 153 | 206 | 568.8 | 12 | 10 | -0.81% in !CLK&!D&!RESET_B&!Q&Q_N | -0.027 fJ of 26.65 fJ |
| fs | sg13g2_dfrbp_2 | 153 | 219 | 686.2 | 12 | 10 | -0.65% in !CLK&!D&!RESET_B&!Q&Q_N | -0.027 fJ of 33.06 fJ |
| fs | sg13g2_sdfrbp_1 | 228 | 1024 | 844.4 | 16 | 10 | +0.24% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.042 fJ of 26.29 fJ |
| fs | sg13g2_dlhq_1 | 133 | 75 | 381.7 | 6 | 10 | -0.25% in !D&GATE&!Q | -0.066 fJ of 20.11 fJ |
| fs | sg13g2_dllrq_1 | 200 | 160 | 399.8 | 10 | 10 | +0.11% in !RESET_B*!Q*!D*!GATE_N | -0.062 fJ of 20.03 fJ |

### Against the kit's tables

The kit's cell_leakage_power, and its energy of Q from the clock (rise plus fall, at the first slew and load of the table, the mean over its groups of Q related to the clock), beside ours. The kit ships no Liberty at sf and fs. The kit's output tables grow by half of C_load VDD^2 on every edge and ours do not (doc/design_review.rst W4); at the first load, 1 fF, that is 0.58 fJ an edge at 1.08 V, 0.72 fJ at 1.20 V and 0.87 fJ at 1.32 V.

| Corner | Cell | cell_leakage_power (pW) | Kit (pW) | Difference | Q from the clock (fJ) | Kit (fJ) | Difference |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | 527.4 | 567.0 | -7.0% | 51.14 | 60.86 | -16.0% |
| tt | sg13g2_dfrbp_2 | 639.7 | 686.1 | -6.8% | 62.24 | 74.89 | -16.9% |
| tt | sg13g2_dfrbpq_1 | 473.8 | 510.5 | -7.2% | 42.98 | 51.07 | -15.9% |
| tt | sg13g2_sdfrbp_1 | 793.2 | 825.0 | -3.9% | 50.26 | 59.81 | -16.0% |
| tt | sg13g2_dlhq_1 | 343.8 | 368.5 | -6.7% | 35.74 | 25.77 | +38.7% |
| tt | sg13g2_dllrq_1 | 373.6 | 397.2 | -5.9% | 45.23 | 12.23 | +269.9% |
| ss | sg13g2_dfrbp_2 | 3177.2 | 3213.9 | -1.1% | 49.03 | 58.95 | -16.8% |
| ss | sg13g2_dfrbpq_1 | 2354.6 | 2384.3 | -1.2% | 34.51 | 40.68 | -15.2% |
| ss | sg13g2_dlhq_1 | 1682.5 | 1700.6 | -1.1% | 28.77 | 19.46 | +47.9% |
| ss | sg13g2_dllrq_1 | 1809.1 | 1837.1 | -1.5% | 36.08 | 10.31 | +249.9% |
| ff | sg13g2_dfrbp_1 | 1113.7 | 1160.7 | -4.0% | 64.07 | 76.34 | -16.1% |
| ff | sg13g2_dfrbp_2 | 1331.2 | 1383.5 | -3.8% | 79.80 | 95.90 | -16.8% |
| ff | sg13g2_dfrbpq_1 | 1011.9 | 1055.4 | -4.1% | 53.26 | 63.51 | -16.1% |
| ff | sg13g2_sdfrbp_1 | 1690.8 | 1733.5 | -2.5% | 62.85 | 75.83 | -17.1% |
| ff | sg13g2_dlhq_1 | 720.6 | 747.9 | -3.7% | 44.07 | 33.14 | +33.0% |
| ff | sg13g2_dllrq_1 | 814.1 | 852.0 | -4.4% | 56.20 | 15.01 | +274.5% |
| sf | sg13g2_dfrbp_1 | | | no kit table | | | no kit table |
| sf | sg13g2_dfrbp_2 | | | no kit table | | | no kit table |
| sf | sg13g2_dfrbpq_1 | | | no kit table | | | no kit table |
| sf | sg13g2_sdfrbp_1 | | | no kit table | | | no kit table |
| sf | sg13g2_dlhq_1 | | | no kit table | | | no kit table |
| sf | sg13g2_dllrq_1 | | | no kit table | | | no kit table |
| fs | sg13g2_dfrbp_1 | | | no kit table | | | no kit table |
| fs | sg13g2_dfrbp_2 | | | no kit table | | | no kit table |
| fs | sg13g2_sdfrbp_1 | | | no kit table | | | no kit table |
| fs | sg13g2_dlhq_1 | | | no kit table | | | no kit table |
| fs | sg13g2_dllrq_1 | | | no kit table | | | no kit table |

## Left out

- tt, sg13g2_dfrbpq_1/CLK-CLK/min_pulse_width/rise_constraint: CLK to CLK (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 6.73% (6.23 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 9.264155010022201e-11, 'interpolated': 9.887575174484545e-11}
- tt, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- tt, sg13g2_dlhq_1/GATE-GATE/min_pulse_width/rise_constraint: GATE to GATE (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 6.78% (5.86 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 8.636804929678929e-11, 'interpolated': 9.222325606607199e-11}
- tt, sg13g2_dllrq_1/GATE_N-GATE_N/min_pulse_width/fall_constraint: GATE_N to GATE_N (min_pulse_width, fall_constraint) misses 5% or 2 ps between grid points by 10.14% (10.38 ps) at {'table': 'fall_constraint', 'index_1': 4.971e-11, 'simulated': 1.0240889565587396e-10, 'interpolated': 1.1279168167920957e-10}
- ss, sg13g2_dfrbp_1: release 2 (c) K differs by 12.6% between the edge times on rise data, over 10%
- ss, sg13g2_sdfrbp_1: release 2 (c) K differs by 10.3% between the edge times on rise data, over 10%
- ff, sg13g2_dfrbp_1/CLK-CLK/min_pulse_width/rise_constraint: CLK to CLK (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 8.32% (6.67 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 8.013978440897541e-11, 'interpolated': 8.681011248864191e-11}
- ff, sg13g2_dfrbp_1/CLK-CLK/min_pulse_width/fall_constraint: CLK to CLK (min_pulse_width, fall_constraint) misses 5% or 2 ps between grid points by 6.29% (5.74 ps) at {'table': 'fall_constraint', 'index_1': 4.971e-11, 'simulated': 9.130542140382442e-11, 'interpolated': 9.704989541968868e-11}
- ff, sg13g2_dfrbp_2/CLK-CLK/min_pulse_width/fall_constraint: CLK to CLK (min_pulse_width, fall_constraint) misses 5% or 2 ps between grid points by 5.97% (5.46 ps) at {'table': 'fall_constraint', 'index_1': 4.971e-11, 'simulated': 9.140883012372756e-11, 'interpolated': 9.686920034725068e-11}
- ff, sg13g2_dfrbpq_1/CLK-CLK/min_pulse_width/rise_constraint: CLK to CLK (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 7.60% (5.45 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 7.165584594689792e-11, 'interpolated': 7.710128581477524e-11}
- ff, sg13g2_dfrbpq_1/CLK-CLK/min_pulse_width/fall_constraint: CLK to CLK (min_pulse_width, fall_constraint) misses 5% or 2 ps between grid points by 7.03% (6.34 ps) at {'table': 'fall_constraint', 'index_1': 4.971e-11, 'simulated': 9.027134678259318e-11, 'interpolated': 9.66133147970786e-11}
- ff, sg13g2_sdfrbp_1/CLK-CLK/min_pulse_width/rise_constraint: CLK to CLK (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 7.98% (6.38 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 7.98819795125518e-11, 'interpolated': 8.625741124048977e-11}
- ff, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- sf, sg13g2_dfrbpq_1/CLK-CLK/min_pulse_width/rise_constraint: CLK to CLK (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 6.20% (5.91 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 9.52605974372692e-11, 'interpolated': 1.0116659747321163e-10}
- sf, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- sf, sg13g2_dllrq_1/GATE_N-GATE_N/min_pulse_width/fall_constraint: GATE_N to GATE_N (min_pulse_width, fall_constraint) misses 5% or 2 ps between grid points by 11.14% (10.50 ps) at {'table': 'fall_constraint', 'index_1': 4.971e-11, 'simulated': 9.422881219191821e-11, 'interpolated': 1.0472923689701874e-10}
- fs, sg13g2_dfrbpq_1: release 2 (c) K differs by 10.3% between the edge times on rise data, over 10%
- fs, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- fs, sg13g2_dlhq_1/GATE-GATE/min_pulse_width/rise_constraint: GATE to GATE (min_pulse_width, rise_constraint) misses 5% or 2 ps between grid points by 6.77% (5.77 ps) at {'table': 'rise_constraint', 'index_1': 4.971e-11, 'simulated': 8.514723707082461e-11, 'interpolated': 9.091568225187748e-11}
- fs, sg13g2_dllrq_1/GATE_N-GATE_N/min_pulse_width/fall_constraint: GATE_N to GATE_N (min_pulse_width, fall_constraint) misses 5% or 2 ps between grid points by 7.51% (8.39 ps) at {'table': 'fall_constraint', 'index_1': 4.971e-11, 'simulated': 1.1164133566584606e-10, 'interpolated': 1.2003062120453738e-10}

## Benches

The stage ran 81 benches on 8 workers: 116.5 minutes of benches, and 118.7 minutes in all with the libraries written and the setup cross-checks' own runs. The CPU time is that of the bench's ngspice runs, and the wall time that of the job.

| Corner | Cell | Delay and capacitance runs | CPU (s) | Wall (s) | Constraint runs | CPU (s) | Wall (s) | Power runs | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | 267 | 184 | 187 | 3914 | 874 | 989 | 153 | 231 | 235 |
| tt | sg13g2_dfrbp_2 | 251 | 148 | 151 | 3760 | 863 | 930 | 153 | 202 | 205 |
| tt | sg13g2_dfrbpq_1 | 219 | 142 | 145 | 3816 | 815 | 942 | 153 | 222 | 226 |
| tt | sg13g2_sdfrbp_1 | 267 | 277 | 287 | 14330 | 4578 | 5066 | 228 | 1055 | 1095 |
| tt | sg13g2_dlhq_1 | 134 | 54 | 55 | 6296 | 855 | 969 | 133 | 84 | 85 |
| tt | sg13g2_dllrq_1 | 355 | 96 | 98 | 7933 | 1206 | 1396 | 200 | 167 | 170 |
| ss | sg13g2_dfrbp_2 | 259 | 147 | 149 | 3872 | 877 | 948 | 153 | 206 | 208 |
| ss | sg13g2_dfrbpq_1 | 211 | 123 | 126 | 3449 | 726 | 863 | 153 | 207 | 210 |
| ss | sg13g2_dlhq_1 | 126 | 45 | 45 | 6830 | 914 | 1035 | 133 | 69 | 70 |
| ss | sg13g2_dllrq_1 | 355 | 89 | 91 | 7617 | 1141 | 1323 | 200 | 161 | 164 |
| ff | sg13g2_dfrbp_1 | 259 | 185 | 188 | 4186 | 936 | 1068 | 153 | 237 | 240 |
| ff | sg13g2_dfrbp_2 | 235 | 153 | 156 | 4335 | 1001 | 1080 | 153 | 214 | 217 |
| ff | sg13g2_dfrbpq_1 | 219 | 141 | 144 | 4171 | 917 | 1125 | 153 | 241 | 245 |
| ff | sg13g2_sdfrbp_1 | 267 | 281 | 291 | 13840 | 4431 | 4912 | 228 | 1102 | 1137 |
| ff | sg13g2_dlhq_1 | 134 | 60 | 60 | 5663 | 779 | 893 | 133 | 81 | 83 |
| ff | sg13g2_dllrq_1 | 371 | 102 | 105 | 7083 | 1055 | 1161 | 200 | 172 | 175 |
| sf | sg13g2_dfrbp_1 | 259 | 168 | 171 | 4338 | 962 | 1096 | 153 | 219 | 222 |
| sf | sg13g2_dfrbp_2 | 259 | 172 | 175 | 4670 | 1086 | 1177 | 153 | 223 | 225 |
| sf | sg13g2_dfrbpq_1 | 219 | 145 | 148 | 4073 | 882 | 1047 | 153 | 233 | 237 |
| sf | sg13g2_sdfrbp_1 | 267 | 268 | 278 | 14378 | 4653 | 5151 | 228 | 1034 | 1050 |
| sf | sg13g2_dlhq_1 | 134 | 62 | 63 | 6799 | 941 | 1068 | 133 | 86 | 87 |
| sf | sg13g2_dllrq_1 | 376 | 102 | 105 | 6521 | 953 | 1042 | 200 | 167 | 171 |
| fs | sg13g2_dfrbp_1 | 267 | 153 | 156 | 3945 | 881 | 997 | 153 | 206 | 209 |
| fs | sg13g2_dfrbp_2 | 259 | 170 | 174 | 3816 | 910 | 1054 | 153 | 219 | 221 |
| fs | sg13g2_sdfrbp_1 | 267 | 256 | 261 | 9651 | 3128 | 3509 | 228 | 1024 | 1036 |
| fs | sg13g2_dlhq_1 | 126 | 55 | 55 | 5516 | 763 | 869 | 133 | 75 | 76 |
| fs | sg13g2_dllrq_1 | 371 | 96 | 98 | 9527 | 1369 | 1519 | 200 | 160 | 163 |
