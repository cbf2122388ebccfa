# Liberty: 6 cells at tt, ss, ff, sf, fs

Made by `balancepoint report --stage liberty` at commit 6cc46de. The libraries were written by `balancepoint liberty` at commit 6cc46de, from benches run at commit 6cc46de. Their metastability attributes come from release 2 (c) results made at commit 8f92471. signoff 1.6c judged them: `library` (build/signoff/library/report.json) gave PARTIAL.

## Method

Every table comes from our own ngspice runs on the kit's cell netlist at the corner's supply and temperature. The kit's cell netlist is its schematic, which carries no layout parasitics, so every figure here is a pre-layout figure and does not hold for the laid-out cells. On them the flip-flops resolve more slowly and setup, hold and pin capacitances differ, so an MTBF from these figures is optimistic for a laid-out synchroniser. This was found in runs of the extracted cells made outside this project's benches. None of our runs simulates a laid-out cell, and no figure of one is given here. The header, its units, thresholds and operating conditions and the table templates are read from the kit's Liberty of the corner, and cell areas from the kit's LEF. The kit ships no Liberty at sf and fs, so those two libraries take tt's units, thresholds, templates and index grids with their own operating conditions, and say so in a comment under the first line. Input edges are straight ramps whose 20% to 80% time is the index slew, delays run from 50% to 50%, output slews from 20% to 80%, and every output carries the point's load at once. A clear or preset arc takes the slowest of its side states at every point. Input capacitance is the charge that each edge moves, over the swing, in every state of the clock (or gate) and D, with RESET_B high and SCE and SCD low; the Liberty gives the mean over states and the range.

After the kit's 7x7 grid of input slew and load, a grid point is added in the middle of an interval where the quadratic through three neighbouring points predicts, or a simulated midpoint shows, more than 3% and 1.2 ps of interpolation error. Each arc is then simulated at the middle of every interval of one slew row and one load column and compared with bilinear interpolation; an arc that misses 5% or 2 ps there is left out.

Constraints are bisected on the kit's 4x4 index with 1 fF on every output. A flip-flop's setup and hold, and its recovery, are the offsets at which clock-to-Q is pushed out 10% over its long-offset value with the right value captured; removal and a latch's hold are the offsets at which Q shows a glitch larger than 10% of VDD; a latch's setup is a 10% push-out of D to Q. A minimum pulse width is the narrowest pulse after which the cell still does the right thing within the same 10% push-out. Every run starts from the state that a history leaves: a flip-flop is clocked once, and a latch's setup and hold take the larger value of two histories, D at its level from time zero and D brought to it by an edge that ends 0.4 ns before the run starts, about 0.5 ns before the closing edge. Each table is then bisected at the centre of every cell of its grid (at the middle of every interval, for a pulse width) and compared with bilinear interpolation. A cell whose centre errs by more than 3% and 1.2 ps is bisected at the middle of each side; a side that errs as much is added to the index along which it lies, and a cell none of whose sides does is split in both slews. The new cells are checked in turn, 6 checks at most, the last adding nothing. A table that still misses 5% or 2 ps is left out. Each point's bisection starts from a bracket that its finished neighbours give, and between grid points from one that spans the value they predict and the straight line between them. Every bracket is halved until it is no wider than 1 ps or 1% of its value, whichever is larger, and half that for a glitch or a pulse width.

A cell is written at a corner only where release 2 (c) published it; where it did not, the cell's benches are not run.

## Libraries

| Corner | Written | Left out | Arcs left out | Constraint tables left out | Kit leakage states left out | Grid points added to arcs | Grid points added to constraints |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | none | 0 | 0 | 1 | 28 | 324 |
| ss | sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | sg13g2_dfrbp_1, sg13g2_sdfrbp_1 | 0 | 0 | 0 | 10 | 159 |
| ff | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | none | 0 | 0 | 1 | 26 | 285 |
| sf | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | none | 0 | 0 | 1 | 29 | 335 |
| fs | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 | sg13g2_dfrbpq_1 | 0 | 0 | 1 | 30 | 238 |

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

Its constraint, capacitance, leakage and energy items: 554, of which 0 failed.

## Against the kit's tables

signoff takes the median error of our delays and slews against the kit's tables of the same corner (bound 25%), and that of the constraints, which our goal bounds at 25%. The kit ships no Liberty at sf and fs, so nothing is compared there.

| Corner | Delays and slews | Constraints | Goal |
|---|---|---|---|
| tt | 2.34% | 7.08% | pass, 7.0782 (at most 25) |
| ss | 2.04% | 6.65% | pass, 6.6453 (at most 25) |
| ff | 2.39% | 7.90% | pass, 7.8974 (at most 25) |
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

A constraint group's tables share one grid, so a point asked for by one table is added to both. Each table is bisected at the centre of every cell, and at the middle of each side of a cell whose centre errs by more than 3% and 1.2 ps (at the middle of every interval, for a pulse width), and compared with bilinear interpolation. The error given is the worst of the two tables, at the constrained pin's slew and then the related pin's.

| Corner | Cell | Constraint | Grid | Constrained slews added | Related slews added | Asked for by | Our worst error between points | Result |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 8 x 12 | 4 | 8 | fall_constraint 10, rise_constraint 2 | 2.70% (1.92 ps), fall_constraint at 703.0 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 11 x 12 | 7 | 8 | rise_constraint 5, fall_constraint 10 | 59.64% (0.88 ps), fall_constraint at 329.7 ps and 843.0 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.46% (4.62 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.74% (4.97 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 9 | 5 | 0 | fall_constraint 3, rise_constraint 2 | 1.11% (1.32 ps), rise_constraint at 65.3 ps | passed |
| tt | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.46% (8.63 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 8 x 12 | 4 | 8 | fall_constraint 10, rise_constraint 2 | 2.83% (7.90 ps), fall_constraint at 1885.2 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 10 x 11 | 6 | 7 | rise_constraint 4, fall_constraint 9 | 3.06% (1.17 ps), rise_constraint at 205.3 ps and 1076.3 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.55% (4.80 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.70% (4.94 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | rise_constraint 1, fall_constraint 3 | 1.58% (3.73 ps), rise_constraint at 205.3 ps | passed |
| tt | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.72% (9.49 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 8 x 13 | 4 | 9 | fall_constraint 10, rise_constraint 3 | 2.59% (7.93 ps), fall_constraint at 1885.2 ps and 1729.7 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 10 x 11 | 6 | 7 | fall_constraint 10, rise_constraint 3 | 5.42% (1.15 ps), fall_constraint at 205.3 ps and 329.7 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.45% (4.60 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.76% (4.92 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 9 | 5 | 0 | fall_constraint 3, rise_constraint 2 | 1.42% (1.22 ps), rise_constraint at 34.2 ps | passed |
| tt | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.18% (7.62 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 10 x 15 | 6 | 11 | fall_constraint 15, rise_constraint 2 | 7.66% (1.03 ps), fall_constraint at 49.7 ps and 1807.4 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 10 x 14 | 6 | 10 | fall_constraint 15, rise_constraint 1 | 2.97% (1.24 ps), fall_constraint at 49.7 ps and 1418.6 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 11 x 13 | 7 | 9 | fall_constraint 14, rise_constraint 2 | 2.17% (5.28 ps), fall_constraint at 1885.2 ps and 2351.8 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 11 x 15 | 7 | 11 | fall_constraint 17, rise_constraint 1 | 2.81% (3.08 ps), rise_constraint at 34.2 ps and 80.8 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 6 x 8 | 2 | 4 | fall_constraint 3, rise_constraint 3 | 2.37% (5.59 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 10 x 10 | 6 | 6 | rise_constraint 4, fall_constraint 8 | 4.94% (0.97 ps), fall_constraint at 111.9 ps and 1574.1 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.52% (4.72 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.40% (4.80 ps), rise_constraint at 889.7 ps and 1574.1 ps | passed |
| tt | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | rise_constraint 4 | 1.45% (2.16 ps), rise_constraint at 111.9 ps | passed |
| tt | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.44% (8.55 ps), fall_constraint at 267.5 ps | passed |
| tt | sg13g2_dlhq_1 | GATE to D (setup_falling) | 10 x 12 | 6 | 8 | fall_constraint 14 | 7.13% (1.15 ps), fall_constraint at 703.0 ps and 796.3 ps | passed |
| tt | sg13g2_dlhq_1 | GATE to D (hold_falling) | 10 x 12 | 6 | 8 | fall_constraint 14 | 2.65% (1.28 ps), fall_constraint at 703.0 ps and 454.1 ps | passed |
| tt | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 8 | 4 | 0 | rise_constraint 4 | 1.74% (1.39 ps), rise_constraint at 34.2 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 9 x 13 | 5 | 9 | rise_constraint 14 | 2.81% (3.33 ps), rise_constraint at 1885.2 ps and 1729.7 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 9 x 12 | 5 | 8 | rise_constraint 13 | 2.82% (2.57 ps), rise_constraint at 1885.2 ps and 2196.3 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 5.19% (0.92 ps), rise_constraint at 1076.3 ps and 205.3 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 18.50% (0.90 ps), rise_constraint at 1076.3 ps and 205.3 ps | passed |
| tt | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 8 | 4 | 0 | fall_constraint 4 | 2.10% (2.30 ps), fall_constraint at 65.3 ps | passed |
| tt | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.93% (2.82 ps), fall_constraint at 267.5 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 8 x 10 | 4 | 6 | fall_constraint 8, rise_constraint 2 | 2.72% (3.03 ps), fall_constraint at 143.0 ps and 391.9 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 10 x 13 | 6 | 9 | fall_constraint 13, rise_constraint 2 | 2.06% (0.95 ps), rise_constraint at 80.8 ps and 2196.3 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 4 x 5 | 0 | 1 | rise_constraint 1 | 2.97% (7.82 ps), rise_constraint at 267.5 ps and 143.0 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 5 x 7 | 1 | 3 | rise_constraint 4 | 2.93% (7.95 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ss | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 1, fall_constraint 2 | 2.33% (5.35 ps), rise_constraint at 80.8 ps | passed |
| ss | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.31% (9.48 ps), fall_constraint at 267.5 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 8 x 10 | 4 | 6 | fall_constraint 8, rise_constraint 2 | 2.63% (2.86 ps), fall_constraint at 143.0 ps and 391.9 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 10 x 12 | 6 | 8 | fall_constraint 12, rise_constraint 2 | 2.97% (2.37 ps), rise_constraint at 80.8 ps and 80.8 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 4 x 6 | 0 | 2 | rise_constraint 2 | 2.25% (2.76 ps), rise_constraint at 267.5 ps and 1885.2 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 6 x 7 | 2 | 3 | rise_constraint 5 | 2.00% (3.88 ps), rise_constraint at 143.0 ps and 80.8 ps | passed |
| ss | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | fall_constraint 2, rise_constraint 2 | 2.41% (6.50 ps), fall_constraint at 205.3 ps | passed |
| ss | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.29% (9.34 ps), fall_constraint at 267.5 ps | passed |
| ss | sg13g2_dlhq_1 | GATE to D (setup_falling) | 11 x 12 | 7 | 8 | fall_constraint 14, rise_constraint 1 | 23.04% (1.02 ps), fall_constraint at 205.3 ps and 454.1 ps | passed |
| ss | sg13g2_dlhq_1 | GATE to D (hold_falling) | 10 x 10 | 6 | 6 | fall_constraint 11, rise_constraint 1 | 2.98% (1.59 ps), fall_constraint at 796.3 ps and 1574.1 ps | passed |
| ss | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 2.97% (3.80 ps), rise_constraint at 49.7 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 10 x 13 | 6 | 9 | rise_constraint 14, fall_constraint 1 | 2.75% (4.02 ps), rise_constraint at 1885.2 ps and 2196.3 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 10 x 13 | 6 | 9 | rise_constraint 14, fall_constraint 1 | 2.85% (1.26 ps), rise_constraint at 205.3 ps and 1169.7 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 16.07% (0.86 ps), rise_constraint at 703.0 ps and 236.4 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 10 x 11 | 6 | 7 | rise_constraint 13 | 2.98% (2.20 ps), rise_constraint at 80.8 ps and 80.8 ps | passed |
| ss | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 1.13% (2.07 ps), fall_constraint at 111.9 ps | passed |
| ss | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 7 | 3 | 0 | fall_constraint 3 | 2.37% (3.17 ps), fall_constraint at 49.7 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 10 x 11 | 6 | 7 | fall_constraint 10, rise_constraint 3 | 2.84% (5.38 ps), fall_constraint at 1885.2 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 11 x 9 | 7 | 5 | rise_constraint 4, fall_constraint 8 | 2.95% (1.05 ps), fall_constraint at 49.7 ps and 391.9 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.07% (2.76 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.03% (2.65 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | fall_constraint 3, rise_constraint 1 | 2.81% (2.64 ps), fall_constraint at 65.3 ps | passed |
| ff | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.43% (1.35 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 10 x 11 | 6 | 7 | fall_constraint 10, rise_constraint 3 | 2.80% (2.17 ps), rise_constraint at 49.7 ps and 49.7 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 12 x 9 | 8 | 5 | rise_constraint 4, fall_constraint 9 | 3.06% (1.07 ps), fall_constraint at 49.7 ps and 391.9 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.08% (2.78 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 1.93% (3.10 ps), rise_constraint at 889.7 ps and 1076.3 ps | passed |
| ff | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | fall_constraint 3, rise_constraint 1 | 2.56% (2.41 ps), fall_constraint at 65.3 ps | passed |
| ff | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.84% (2.59 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 9 x 11 | 5 | 7 | fall_constraint 9, rise_constraint 3 | 2.95% (5.53 ps), fall_constraint at 1885.2 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 11 x 11 | 7 | 7 | rise_constraint 5, fall_constraint 9 | 2.81% (1.22 ps), rise_constraint at 205.3 ps and 796.3 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 1.93% (2.58 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.34% (3.03 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ff | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 9 | 5 | 0 | fall_constraint 3, rise_constraint 2 | 1.93% (1.82 ps), fall_constraint at 65.3 ps | passed |
| ff | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.34% (3.05 ps), fall_constraint at 889.7 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 9 x 11 | 5 | 7 | fall_constraint 10, rise_constraint 2 | 2.83% (1.47 ps), fall_constraint at 391.9 ps and 1729.7 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 9 x 11 | 5 | 7 | fall_constraint 10, rise_constraint 2 | 737.89% (1.11 ps), fall_constraint at 391.9 ps and 2196.3 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 10 x 12 | 6 | 8 | fall_constraint 12, rise_constraint 2 | 4.11% (0.98 ps), fall_constraint at 205.3 ps and 1729.7 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 9 x 11 | 5 | 7 | fall_constraint 10, rise_constraint 2 | 1599.27% (1.12 ps), fall_constraint at 391.9 ps and 2196.3 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 7 x 8 | 3 | 4 | rise_constraint 6, fall_constraint 1 | 2.73% (2.69 ps), rise_constraint at 49.7 ps and 391.9 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 9 x 9 | 5 | 5 | rise_constraint 3, fall_constraint 7 | 22.42% (0.92 ps), fall_constraint at 391.9 ps and 2196.3 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.15% (2.87 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 110.03% (0.92 ps), rise_constraint at 80.8 ps and 1885.2 ps | passed |
| ff | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | rise_constraint 4 | 1.79% (1.33 ps), rise_constraint at 34.2 ps | passed |
| ff | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.44% (1.37 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dlhq_1 | GATE to D (setup_falling) | 9 x 10 | 5 | 6 | fall_constraint 11 | 3.03% (1.10 ps), fall_constraint at 49.7 ps and 454.1 ps | passed |
| ff | sg13g2_dlhq_1 | GATE to D (hold_falling) | 11 x 11 | 7 | 7 | fall_constraint 13, rise_constraint 1 | 2.20% (0.91 ps), fall_constraint at 454.1 ps and 205.3 ps | passed |
| ff | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 4 | 0 | 0 | none | 0.49% (1.34 ps), rise_constraint at 267.5 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 8 x 11 | 4 | 7 | rise_constraint 11 | 11.80% (1.07 ps), rise_constraint at 49.7 ps and 454.1 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 9 x 12 | 5 | 8 | rise_constraint 13 | 2.75% (2.00 ps), rise_constraint at 1885.2 ps and 2196.3 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 10 | 5 | 6 | rise_constraint 11 | 12.28% (1.06 ps), rise_constraint at 1076.3 ps and 391.9 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 9 x 9 | 5 | 5 | rise_constraint 10 | 3.23% (1.12 ps), rise_constraint at 1076.3 ps and 49.7 ps | passed |
| ff | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 4 | 0 | 0 | none | 2.72% (7.62 ps), fall_constraint at 267.5 ps | passed |
| ff | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.28% (0.79 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 12 x 13 | 8 | 9 | rise_constraint 5, fall_constraint 12 | 16.98% (0.84 ps), fall_constraint at 796.3 ps and 1729.7 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 13 x 10 | 9 | 6 | rise_constraint 4, fall_constraint 11 | 2.81% (0.91 ps), fall_constraint at 49.7 ps and 205.3 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 8 x 9 | 4 | 5 | rise_constraint 9 | 1.94% (0.72 ps), rise_constraint at 80.8 ps and 1574.1 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 8 x 9 | 4 | 5 | rise_constraint 9 | 2.63% (0.81 ps), rise_constraint at 80.8 ps and 703.0 ps | passed |
| sf | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 9 | 5 | 0 | fall_constraint 3, rise_constraint 2 | 1.89% (2.62 ps), fall_constraint at 96.4 ps | passed |
| sf | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.24% (7.52 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 12 x 13 | 8 | 9 | fall_constraint 13, rise_constraint 4 | 3.45% (1.01 ps), fall_constraint at 796.3 ps and 2040.8 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 13 x 10 | 9 | 6 | rise_constraint 4, fall_constraint 11 | 6.18% (1.13 ps), fall_constraint at 2196.3 ps and 2196.3 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 8 x 9 | 4 | 5 | rise_constraint 9 | 1.77% (0.64 ps), rise_constraint at 80.8 ps and 1574.1 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 8 x 9 | 4 | 5 | rise_constraint 9 | 2.49% (0.80 ps), rise_constraint at 80.8 ps and 703.0 ps | passed |
| sf | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | fall_constraint 4 | 1.61% (2.32 ps), rise_constraint at 49.7 ps | passed |
| sf | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.62% (8.73 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to D (setup_rising) | 12 x 12 | 8 | 8 | fall_constraint 12, rise_constraint 4 | 5.64% (1.08 ps), fall_constraint at 983.0 ps and 2196.3 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to D (hold_rising) | 12 x 9 | 8 | 5 | rise_constraint 4, fall_constraint 9 | 5.47% (0.89 ps), fall_constraint at 2196.3 ps and 2196.3 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to RESET_B (recovery_rising) | 6 x 8 | 2 | 4 | rise_constraint 6 | 2.96% (3.93 ps), rise_constraint at 889.7 ps and 2196.3 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to RESET_B (removal_rising) | 8 x 8 | 4 | 4 | rise_constraint 8 | 2.80% (3.05 ps), rise_constraint at 80.8 ps and 80.8 ps | passed |
| sf | sg13g2_dfrbpq_1 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | fall_constraint 3, rise_constraint 1 | 2.66% (3.89 ps), fall_constraint at 111.9 ps | passed |
| sf | sg13g2_dfrbpq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 1.85% (6.22 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 12 x 11 | 8 | 7 | fall_constraint 15 | 2.96% (2.81 ps), fall_constraint at 49.7 ps and 391.9 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 12 x 10 | 8 | 6 | rise_constraint 2, fall_constraint 12 | 2.79% (3.64 ps), rise_constraint at 80.8 ps and 80.8 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 12 x 11 | 8 | 7 | fall_constraint 15 | 2.85% (2.73 ps), fall_constraint at 49.7 ps and 391.9 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 11 x 10 | 7 | 6 | rise_constraint 2, fall_constraint 11 | 2.71% (3.33 ps), rise_constraint at 80.8 ps and 80.8 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 8 x 8 | 4 | 4 | fall_constraint 4, rise_constraint 4 | 2.77% (3.37 ps), fall_constraint at 1885.2 ps and 2196.3 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 10 x 10 | 6 | 6 | rise_constraint 7, fall_constraint 5 | 13.15% (1.17 ps), fall_constraint at 1574.1 ps and 2196.3 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 7 x 8 | 3 | 4 | rise_constraint 7 | 2.73% (4.28 ps), rise_constraint at 143.0 ps and 80.8 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 7 x 8 | 3 | 4 | rise_constraint 7 | 4.75% (0.97 ps), rise_constraint at 143.0 ps and 1076.3 ps | passed |
| sf | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 8 | 4 | 0 | rise_constraint 4 | 1.13% (1.36 ps), rise_constraint at 65.3 ps | passed |
| sf | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.22% (7.45 ps), fall_constraint at 267.5 ps | passed |
| sf | sg13g2_dlhq_1 | GATE to D (setup_falling) | 10 x 12 | 6 | 8 | fall_constraint 14 | 4.81% (1.05 ps), fall_constraint at 454.1 ps and 1574.1 ps | passed |
| sf | sg13g2_dlhq_1 | GATE to D (hold_falling) | 11 x 13 | 7 | 9 | fall_constraint 16 | 4.14% (1.05 ps), fall_constraint at 205.3 ps and 236.4 ps | passed |
| sf | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 4 | 0 | 0 | none | 2.78% (8.37 ps), rise_constraint at 267.5 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 9 x 12 | 5 | 8 | rise_constraint 13 | 2.95% (2.50 ps), rise_constraint at 1885.2 ps and 2196.3 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 10 x 12 | 6 | 8 | rise_constraint 12, fall_constraint 2 | 4.17% (1.07 ps), fall_constraint at 205.3 ps and 2196.3 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 11 | 5 | 7 | rise_constraint 12 | 2.67% (0.80 ps), rise_constraint at 2196.3 ps and 1574.1 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 9 x 10 | 5 | 6 | rise_constraint 11 | 2.83% (1.37 ps), rise_constraint at 1076.3 ps and 703.0 ps | passed |
| sf | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 8 | 4 | 0 | fall_constraint 4 | 1.58% (1.47 ps), fall_constraint at 34.2 ps | passed |
| sf | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 0.39% (3.25 ps), fall_constraint at 889.7 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to D (setup_rising) | 7 x 12 | 3 | 8 | fall_constraint 9, rise_constraint 2 | 8.82% (1.15 ps), fall_constraint at 80.8 ps and 2196.3 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to D (hold_rising) | 9 x 11 | 5 | 7 | fall_constraint 9, rise_constraint 3 | 2.61% (2.05 ps), rise_constraint at 205.3 ps and 454.1 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to RESET_B (recovery_rising) | 5 x 8 | 1 | 4 | rise_constraint 5 | 2.67% (2.76 ps), rise_constraint at 143.0 ps and 1076.3 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.37% (6.07 ps), rise_constraint at 889.7 ps and 111.9 ps | passed |
| fs | sg13g2_dfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | fall_constraint 2, rise_constraint 1 | 2.85% (4.72 ps), fall_constraint at 111.9 ps | passed |
| fs | sg13g2_dfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.25% (8.24 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to D (setup_rising) | 7 x 12 | 3 | 8 | fall_constraint 9, rise_constraint 2 | 8.82% (1.14 ps), fall_constraint at 80.8 ps and 2196.3 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to D (hold_rising) | 9 x 11 | 5 | 7 | fall_constraint 9, rise_constraint 3 | 2.40% (1.85 ps), rise_constraint at 205.3 ps and 454.1 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to RESET_B (recovery_rising) | 5 x 8 | 1 | 4 | rise_constraint 5 | 2.69% (2.78 ps), rise_constraint at 143.0 ps and 1076.3 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to RESET_B (removal_rising) | 6 x 9 | 2 | 5 | rise_constraint 7 | 2.37% (5.37 ps), rise_constraint at 889.7 ps and 1574.1 ps | passed |
| fs | sg13g2_dfrbp_2 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 2, fall_constraint 1 | 2.92% (4.66 ps), rise_constraint at 111.9 ps | passed |
| fs | sg13g2_dfrbp_2 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.49% (9.11 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to D (setup_rising) | 6 x 8 | 2 | 4 | rise_constraint 4, fall_constraint 2 | 3.00% (2.89 ps), fall_constraint at 80.8 ps and 1574.1 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to D (hold_rising) | 8 x 15 | 4 | 11 | fall_constraint 14, rise_constraint 1 | 2.73% (6.02 ps), fall_constraint at 889.7 ps and 2040.8 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCD (setup_rising) | 7 x 10 | 3 | 6 | rise_constraint 4, fall_constraint 5 | 2.29% (6.49 ps), rise_constraint at 889.7 ps and 1418.6 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCD (hold_rising) | 8 x 15 | 4 | 11 | fall_constraint 14, rise_constraint 1 | 2.76% (6.08 ps), fall_constraint at 889.7 ps and 2040.8 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCE (setup_rising) | 6 x 7 | 2 | 3 | rise_constraint 3, fall_constraint 2 | 2.07% (5.86 ps), rise_constraint at 889.7 ps and 1076.3 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to SCE (hold_rising) | 7 x 9 | 3 | 5 | rise_constraint 4, fall_constraint 4 | 2.72% (11.53 ps), fall_constraint at 1885.2 ps and 454.1 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to RESET_B (recovery_rising) | 5 x 8 | 1 | 4 | rise_constraint 5 | 2.72% (3.89 ps), rise_constraint at 143.0 ps and 80.8 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to RESET_B (removal_rising) | 5 x 8 | 1 | 4 | rise_constraint 5 | 2.79% (2.62 ps), rise_constraint at 143.0 ps and 1076.3 ps | passed |
| fs | sg13g2_sdfrbp_1 | CLK to CLK (min_pulse_width) | 7 | 3 | 0 | rise_constraint 3 | 2.75% (3.11 ps), rise_constraint at 49.7 ps | passed |
| fs | sg13g2_sdfrbp_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 2.20% (8.06 ps), fall_constraint at 267.5 ps | passed |
| fs | sg13g2_dlhq_1 | GATE to D (setup_falling) | 11 x 13 | 7 | 9 | fall_constraint 15, rise_constraint 1 | 3.35% (0.95 ps), fall_constraint at 205.3 ps and 236.4 ps | passed |
| fs | sg13g2_dlhq_1 | GATE to D (hold_falling) | 11 x 13 | 7 | 9 | fall_constraint 12, rise_constraint 4 | 12.90% (1.18 ps), rise_constraint at 205.3 ps and 1729.7 ps | passed |
| fs | sg13g2_dlhq_1 | GATE to GATE (min_pulse_width) | 8 | 4 | 0 | rise_constraint 4 | 1.60% (1.50 ps), rise_constraint at 65.3 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to D (setup_rising) | 9 x 13 | 5 | 9 | rise_constraint 14 | 2.77% (1.32 ps), rise_constraint at 391.9 ps and 1729.7 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to D (hold_rising) | 10 x 13 | 6 | 9 | rise_constraint 15 | 3.55% (0.91 ps), rise_constraint at 49.7 ps and 1418.6 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to RESET_B (recovery_rising) | 9 x 10 | 5 | 6 | rise_constraint 11 | 4.48% (1.11 ps), rise_constraint at 2196.3 ps and 49.7 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to RESET_B (removal_rising) | 9 x 9 | 5 | 5 | rise_constraint 10 | 2.70% (1.52 ps), rise_constraint at 1076.3 ps and 391.9 ps | passed |
| fs | sg13g2_dllrq_1 | GATE_N to GATE_N (min_pulse_width) | 9 | 5 | 0 | fall_constraint 5 | 0.98% (1.10 ps), fall_constraint at 57.5 ps | passed |
| fs | sg13g2_dllrq_1 | RESET_B to RESET_B (min_pulse_width) | 4 | 0 | 0 | none | 1.56% (4.90 ps), fall_constraint at 267.5 ps | passed |

## Setup against release 2 (c)

At the reference slews (18.6 ps on both pins) and 1 fF, each setup must lie above the metastable offset of release 2 (c) for the same data edge, and for a flip-flop within 2 ps of the offset at which the clock-to-Q of release 2 (c)'s own capturing runs, interpolated linearly in ln d, reaches the 10% push-out. For a flip-flop, release 2 (c)'s bench is also run afresh at our setup, and the last column gives its push-out there.

| Corner | Cell | Data edge | Setup (ps) | Metastable offset (ps) | Offset from release 2 (c)'s runs (ps) | Difference (ps) | Result | Push-out of release 2 (c)'s bench at our setup |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | rise | 120.53 | 93.7 | 121.7 | -1.16 | passed | 9.87% |
| tt | sg13g2_dfrbp_1 | fall | 118.91 | 97.3 | 122.9 | -4.02 | missed | 9.86% |
| tt | sg13g2_dfrbp_2 | rise | 116.97 | 95.0 | 118.7 | -1.70 | passed | 9.88% |
| tt | sg13g2_dfrbp_2 | fall | 118.95 | 99.0 | 123.1 | -4.13 | missed | 9.84% |
| tt | sg13g2_dfrbpq_1 | rise | 123.66 | 91.6 | 123.8 | -0.19 | passed | 9.92% |
| tt | sg13g2_dfrbpq_1 | fall | 117.41 | 94.2 | 120.9 | -3.49 | missed | 9.90% |
| tt | sg13g2_sdfrbp_1 | rise | 199.75 | 172.6 | 200.8 | -1.02 | passed | 9.82% |
| tt | sg13g2_sdfrbp_1 | fall | 221.77 | 199.9 | 225.7 | -3.92 | missed | 9.80% |
| tt | sg13g2_dlhq_1 | rise | 95.77 | 92.6 |  |  | passed |  |
| tt | sg13g2_dlhq_1 | fall | 44.17 | 38.0 |  |  | passed |  |
| tt | sg13g2_dllrq_1 | rise | 82.81 | 75.9 |  |  | passed |  |
| tt | sg13g2_dllrq_1 | fall | 91.07 | 85.9 |  |  | passed |  |
| ss | sg13g2_dfrbp_2 | rise | 201.82 | 162.0 | 200.9 | +0.89 | passed | 9.11% |
| ss | sg13g2_dfrbp_2 | fall | 194.07 | 157.3 | 197.8 | -3.75 | missed | 9.18% |
| ss | sg13g2_dfrbpq_1 | rise | 211.88 | 156.6 | 218.3 | -6.43 | missed | 8.82% |
| ss | sg13g2_dfrbpq_1 | fall | 191.97 | 150.4 | 207.1 | -15.14 | missed | 9.51% |
| ss | sg13g2_dlhq_1 | rise | 152.75 | 145.4 |  |  | passed |  |
| ss | sg13g2_dlhq_1 | fall | 74.23 | 62.0 |  |  | passed |  |
| ss | sg13g2_dllrq_1 | rise | 131.04 | 116.9 |  |  | passed |  |
| ss | sg13g2_dllrq_1 | fall | 147.61 | 137.9 |  |  | passed |  |
| ff | sg13g2_dfrbp_1 | rise | 79.48 | 62.1 | 81.3 | -1.83 | passed | 9.99% |
| ff | sg13g2_dfrbp_1 | fall | 71.31 | 59.0 | 75.1 | -3.80 | missed | 10.06% |
| ff | sg13g2_dfrbp_2 | rise | 77.30 | 62.9 | 78.7 | -1.40 | passed | 9.98% |
| ff | sg13g2_dfrbp_2 | fall | 71.19 | 60.1 | 74.3 | -3.09 | missed | 10.08% |
| ff | sg13g2_dfrbpq_1 | rise | 81.20 | 60.8 | 83.2 | -1.98 | passed | 9.94% |
| ff | sg13g2_dfrbpq_1 | fall | 70.33 | 57.1 | 75.1 | -4.73 | missed | 10.05% |
| ff | sg13g2_sdfrbp_1 | rise | 133.03 | 115.6 | 134.8 | -1.75 | passed | 9.94% |
| ff | sg13g2_sdfrbp_1 | fall | 136.09 | 123.7 | 140.3 | -4.16 | missed | 9.98% |
| ff | sg13g2_dlhq_1 | rise | 62.52 | 61.3 |  |  | passed |  |
| ff | sg13g2_dlhq_1 | fall | 30.56 | 27.2 |  |  | passed |  |
| ff | sg13g2_dllrq_1 | rise | 52.44 | 49.6 |  |  | passed |  |
| ff | sg13g2_dllrq_1 | fall | 60.77 | 58.1 |  |  | passed |  |
| sf | sg13g2_dfrbp_1 | rise | 125.30 | 97.9 | 126.4 | -1.09 | passed | 9.87% |
| sf | sg13g2_dfrbp_1 | fall | 108.21 | 86.6 | 112.0 | -3.82 | missed | 9.92% |
| sf | sg13g2_dfrbp_2 | rise | 122.12 | 99.0 | 123.7 | -1.61 | passed | 9.88% |
| sf | sg13g2_dfrbp_2 | fall | 108.09 | 88.3 | 112.1 | -3.97 | missed | 9.95% |
| sf | sg13g2_dfrbpq_1 | rise | 127.57 | 95.8 | 127.8 | -0.22 | passed | 9.87% |
| sf | sg13g2_dfrbpq_1 | fall | 106.91 | 83.5 | 110.2 | -3.25 | missed | 9.92% |
| sf | sg13g2_sdfrbp_1 | rise | 206.96 | 179.3 | 207.9 | -0.95 | passed | 9.82% |
| sf | sg13g2_sdfrbp_1 | fall | 206.77 | 184.9 | 210.5 | -3.70 | missed | 9.85% |
| sf | sg13g2_dlhq_1 | rise | 91.37 | 88.5 |  |  | passed |  |
| sf | sg13g2_dlhq_1 | fall | 48.63 | 41.8 |  |  | passed |  |
| sf | sg13g2_dllrq_1 | rise | 75.10 | 68.5 |  |  | passed |  |
| sf | sg13g2_dllrq_1 | fall | 91.66 | 86.5 |  |  | passed |  |
| fs | sg13g2_dfrbp_1 | rise | 117.05 | 90.2 | 118.2 | -1.16 | passed | 9.89% |
| fs | sg13g2_dfrbp_1 | fall | 127.33 | 105.6 | 131.5 | -4.13 | missed | 9.82% |
| fs | sg13g2_dfrbp_2 | rise | 113.15 | 91.4 | 114.9 | -1.77 | passed | 9.91% |
| fs | sg13g2_dfrbp_2 | fall | 127.54 | 107.4 | 131.8 | -4.24 | missed | 9.76% |
| fs | sg13g2_sdfrbp_1 | rise | 194.39 | 167.3 | 195.4 | -1.04 | passed | 9.85% |
| fs | sg13g2_sdfrbp_1 | fall | 232.67 | 210.7 | 236.7 | -3.99 | missed | 9.72% |
| fs | sg13g2_dlhq_1 | rise | 100.48 | 97.0 |  |  | passed |  |
| fs | sg13g2_dlhq_1 | fall | 40.79 | 35.2 |  |  | passed |  |
| fs | sg13g2_dllrq_1 | rise | 89.79 | 82.8 |  |  | passed |  |
| fs | sg13g2_dllrq_1 | fall | 90.63 | 85.5 |  |  | passed |  |

## Metastability attributes

| Corner | Cell | Edge | tau (ps) | T0 (ps) | tau_s (ps) | K | t_high (ps) | K's growth a tau |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | rise | 63.7 | 320.7 | 88.6 | 0.7274 | 1134.6 | +4.88% |
| tt | sg13g2_dfrbp_1 | fall (quick look) | 64.7 | 326.1 | 87.0 | 0.4961 | 1129.4 | +2.51% |
| tt | sg13g2_dfrbp_2 | rise | 64.8 | 544.0 | 105.8 | 0.7018 | 1193.1 | +4.43% |
| tt | sg13g2_dfrbp_2 | fall (quick look) | 65.5 | 509.5 | 104.0 | 0.2716 | 941.6 | +0.87% |
| tt | sg13g2_dfrbpq_1 | rise | 61.5 | 243.7 | 66.1 | 1.009 | 1068.5 | +3.72% |
| tt | sg13g2_dfrbpq_1 | fall (quick look) | 62.8 | 252.7 | 65.4 | 0.7662 | 1084.2 | -0.04% |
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
| ff | sg13g2_dfrbp_2 | fall (quick look) | 38.3 | 414.2 | 56.9 | 0.2959 | 569.6 | +0.95% |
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
| tt | sg13g2_dfrbp_1 | 153 | 215 | 527.4 | 12 | 10 | +0.23% in !CLK&!D&!RESET_B&!Q&Q_N | -0.026 fJ of 27.19 fJ |
| tt | sg13g2_dfrbp_2 | 153 | 234 | 639.7 | 12 | 10 | +0.70% in !CLK&!D&!RESET_B&!Q&Q_N | -0.026 fJ of 33.56 fJ |
| tt | sg13g2_dfrbpq_1 | 153 | 179 | 473.8 | 12 | 10 | +0.24% in !CLK&!D&!RESET_B&!Q | -0.026 fJ of 22.48 fJ |
| tt | sg13g2_sdfrbp_1 | 228 | 912 | 793.2 | 16 | 10 | +0.15% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.040 fJ of 26.18 fJ |
| tt | sg13g2_dlhq_1 | 133 | 65 | 343.8 | 6 | 10 | +0.03% in !D&GATE&!Q | -0.066 fJ of 20.12 fJ |
| tt | sg13g2_dllrq_1 | 200 | 119 | 373.6 | 10 | 10 | +0.45% in !RESET_B*!Q*!D*!GATE_N | -0.062 fJ of 20.04 fJ |
| ss | sg13g2_dfrbp_2 | 153 | 189 | 3177.2 | 12 | 10 | +0.01% in !CLK&!D&!RESET_B&!Q&Q_N | -0.034 fJ of 26.12 fJ |
| ss | sg13g2_dfrbpq_1 | 153 | 178 | 2354.6 | 12 | 10 | +0.02% in !CLK&!D&!RESET_B&!Q | -0.042 fJ of 17.55 fJ |
| ss | sg13g2_dlhq_1 | 133 | 70 | 1682.5 | 6 | 10 | +0.00% in !D&GATE&!Q | -0.076 fJ of 12.89 fJ |
| ss | sg13g2_dllrq_1 | 200 | 121 | 1809.1 | 10 | 10 | +0.00% in !RESET_B*!Q*!D*!GATE_N | -0.080 fJ of 12.83 fJ |
| ff | sg13g2_dfrbp_1 | 153 | 203 | 1113.7 | 12 | 10 | +0.31% in !CLK&!D&!RESET_B&!Q&Q_N | -0.024 fJ of 33.87 fJ |
| ff | sg13g2_dfrbp_2 | 153 | 211 | 1331.2 | 12 | 10 | +0.25% in !CLK&!D&!RESET_B&!Q&Q_N | -0.024 fJ of 41.37 fJ |
| ff | sg13g2_dfrbpq_1 | 153 | 184 | 1011.9 | 12 | 10 | +0.34% in !CLK&!D&!RESET_B&!Q | -0.024 fJ of 27.91 fJ |
| ff | sg13g2_sdfrbp_1 | 228 | 908 | 1690.8 | 16 | 10 | +0.33% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.035 fJ of 32.53 fJ |
| ff | sg13g2_dlhq_1 | 133 | 73 | 720.6 | 6 | 10 | +0.04% in !D&GATE&!Q | -0.064 fJ of 25.14 fJ |
| ff | sg13g2_dllrq_1 | 200 | 157 | 814.1 | 10 | 10 | +0.31% in !RESET_B*!Q*!D*!GATE_N | -0.061 fJ of 25.03 fJ |
| sf | sg13g2_dfrbp_1 | 153 | 215 | 1001.1 | 12 | 10 | +0.35% in !CLK&!D&!RESET_B&!Q&Q_N | -0.024 fJ of 27.33 fJ |
| sf | sg13g2_dfrbp_2 | 153 | 224 | 1222.9 | 12 | 10 | +0.28% in !CLK&!D&!RESET_B&!Q&Q_N | -0.025 fJ of 32.97 fJ |
| sf | sg13g2_dfrbpq_1 | 153 | 177 | 909.6 | 12 | 10 | +0.37% in !CLK&!D&!RESET_B&!Q | -0.026 fJ of 22.57 fJ |
| sf | sg13g2_sdfrbp_1 | 228 | 878 | 1521.0 | 16 | 10 | +0.26% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.036 fJ of 26.11 fJ |
| sf | sg13g2_dlhq_1 | 133 | 75 | 641.9 | 6 | 15 | +0.00% in !D&GATE&!Q | -0.064 fJ of 20.12 fJ |
| sf | sg13g2_dllrq_1 | 200 | 118 | 714.0 | 10 | 15 | +0.40% in !RESET_B*!Q*!D*!GATE_N | -0.060 fJ of 20.05 fJ |
| fs | sg13g2_dfrbp_1 | 153 | 211 | 568.8 | 12 | 10 | -0.81% in !CLK&!D&!RESET_B&!Q&Q_N | -0.027 fJ of 26.65 fJ |
| fs | sg13g2_dfrbp_2 | 153 | 232 | 686.2 | 12 | 10 | -0.65% in !CLK&!D&!RESET_B&!Q&Q_N | -0.027 fJ of 33.06 fJ |
| fs | sg13g2_sdfrbp_1 | 228 | 882 | 844.4 | 16 | 10 | +0.24% in CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 (forced state, not a kit state) | -0.042 fJ of 26.29 fJ |
| fs | sg13g2_dlhq_1 | 133 | 56 | 381.7 | 6 | 10 | -0.25% in !D&GATE&!Q | -0.066 fJ of 20.11 fJ |
| fs | sg13g2_dllrq_1 | 200 | 116 | 399.8 | 10 | 10 | +0.11% in !RESET_B*!Q*!D*!GATE_N | -0.062 fJ of 20.03 fJ |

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

- tt, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- ss, sg13g2_dfrbp_1: release 2 (c) K differs by 12.6% between the edge times on rise data, over 10%
- ss, sg13g2_sdfrbp_1: release 2 (c) K differs by 10.4% between the edge times on rise data, over 10%
- ff, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- sf, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q
- fs, sg13g2_dfrbpq_1: release 2 (c) K differs by 10.3% between the edge times on rise data, over 10%
- fs, sg13g2_sdfrbp_1/leakage/!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N: RESET_B low clears Q

## Benches

The stage ran 81 benches on 8 workers: 113.8 minutes of benches, and 115.3 minutes in all with the libraries written and the setup cross-checks' own runs. The CPU time is that of the bench's ngspice runs, and the wall time that of the job.

| Corner | Cell | Delay and capacitance runs | CPU (s) | Wall (s) | Constraint runs | CPU (s) | Wall (s) | Power runs | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1 | 267 | 154 | 156 | 6997 | 1034 | 1251 | 153 | 215 | 218 |
| tt | sg13g2_dfrbp_2 | 251 | 135 | 137 | 6463 | 998 | 1634 | 153 | 234 | 237 |
| tt | sg13g2_dfrbpq_1 | 219 | 112 | 113 | 6604 | 833 | 1205 | 153 | 179 | 181 |
| tt | sg13g2_sdfrbp_1 | 267 | 223 | 270 | 26945 | 5793 | 4851 | 228 | 912 | 1303 |
| tt | sg13g2_dlhq_1 | 134 | 52 | 53 | 10731 | 943 | 711 | 133 | 65 | 66 |
| tt | sg13g2_dllrq_1 | 355 | 77 | 78 | 13260 | 1203 | 1095 | 200 | 119 | 120 |
| ss | sg13g2_dfrbp_2 | 259 | 162 | 165 | 5800 | 839 | 1283 | 153 | 189 | 192 |
| ss | sg13g2_dfrbpq_1 | 211 | 107 | 108 | 5472 | 694 | 903 | 153 | 178 | 181 |
| ss | sg13g2_dlhq_1 | 126 | 31 | 32 | 9796 | 823 | 659 | 133 | 70 | 71 |
| ss | sg13g2_dllrq_1 | 355 | 80 | 82 | 13304 | 1168 | 1046 | 200 | 121 | 123 |
| ff | sg13g2_dfrbp_1 | 259 | 160 | 163 | 6729 | 1021 | 1215 | 153 | 203 | 205 |
| ff | sg13g2_dfrbp_2 | 235 | 151 | 153 | 6788 | 991 | 1658 | 153 | 211 | 214 |
| ff | sg13g2_dfrbpq_1 | 219 | 110 | 111 | 6949 | 931 | 1265 | 153 | 184 | 186 |
| ff | sg13g2_sdfrbp_1 | 267 | 254 | 258 | 22660 | 4999 | 4268 | 228 | 908 | 1036 |
| ff | sg13g2_dlhq_1 | 134 | 43 | 43 | 9881 | 837 | 637 | 133 | 73 | 74 |
| ff | sg13g2_dllrq_1 | 371 | 93 | 95 | 11851 | 1087 | 973 | 200 | 157 | 159 |
| sf | sg13g2_dfrbp_1 | 259 | 174 | 177 | 8008 | 1170 | 1460 | 153 | 215 | 218 |
| sf | sg13g2_dfrbp_2 | 259 | 149 | 151 | 7879 | 1162 | 1864 | 153 | 224 | 227 |
| sf | sg13g2_dfrbpq_1 | 219 | 139 | 141 | 7183 | 968 | 1258 | 153 | 177 | 179 |
| sf | sg13g2_sdfrbp_1 | 267 | 226 | 231 | 24168 | 5219 | 4511 | 228 | 878 | 965 |
| sf | sg13g2_dlhq_1 | 134 | 35 | 36 | 11590 | 983 | 708 | 133 | 75 | 76 |
| sf | sg13g2_dllrq_1 | 376 | 84 | 86 | 13037 | 1112 | 1101 | 200 | 118 | 120 |
| fs | sg13g2_dfrbp_1 | 267 | 149 | 151 | 5887 | 871 | 994 | 153 | 211 | 214 |
| fs | sg13g2_dfrbp_2 | 259 | 129 | 131 | 5929 | 874 | 1293 | 153 | 232 | 235 |
| fs | sg13g2_sdfrbp_1 | 267 | 219 | 222 | 18960 | 4090 | 3521 | 228 | 882 | 934 |
| fs | sg13g2_dlhq_1 | 126 | 33 | 33 | 11995 | 1023 | 704 | 133 | 56 | 57 |
| fs | sg13g2_dllrq_1 | 371 | 85 | 87 | 13649 | 1207 | 1086 | 200 | 116 | 118 |
