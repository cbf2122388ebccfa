# Release 2 (a) and (b): tau by hand estimate and by the linearised cell

Made by `balancepoint release2ab --jobs 8` at commit c7fb6c5 with uncommitted changes, 2026-12-20 00:03 UTC. It covers 30 cell-corners: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 at tt, ss, ff, sf, fs.
The run took 58.1 s of wall time on 8 workers.

Each loop is held closed: the master with the clock at its closed level, and a flip-flop's slave with the clock at the other level, its storage nodes found by the same tracer. Its balance point and saddle are found as in release 1.

The hand estimate (a) gives each storage node tau = C / (gm_n + gm_p), with C the node's total capacitance summed from the devices' operating-point figures (overlaps and junctions included, with the nets that a closed switch joins to it) and gm of the devices that drive the node with their gates on the other node. In a clocked inverter those are the data devices. We count each data device's own gm at its bias in the stack, and the clock switch between it and the node adds nothing, so the source degeneration of the stack is not counted. The loop's tau_a is the geometric mean of the two nodes' figures. For the master loop, C and gm are release 1's own figures (the summed node capacitance and the device benches); the slave has no device benches, so its gm is PSP's operating-point gm at its balance point, which is the figure that the device benches reproduce.

The linearised cell (b) assembles the nodal matrices G and C of the whole cell from PSP's operating-point figures of every device: gm, gds and gmb, and the 4 by 4 terminal capacitance matrix with the overlaps cgsol and cgdol and the junctions cjd and cjs added. Inputs and supplies are held, and the balance point's tie is left out. We chose the operating-point figures over AC runs because release 1 already holds them against AC and finite differences device by device, and one operating point gives every device, so the eigenproblem needs no further simulation. The one root of det(s C + G) = 0 with a positive real part gives tau_b = 1/s, and a run fails when there is none, more than one, or a complex one. It is solved at the balance point and at the saddle, with the outputs open and with 1 fF on every output (Q, and Q_N where the cell has it), the reference load of the transient bench.

The second simulation releases the loop from the saddle with 0.05 mV of imbalance and times the separation of the storage nodes from 0.5 mV to 5 mV, where the growth is still linear. tau_b at the saddle must lie within 2% of it at the same load.

## Time constants

All times in ps. Open: no load on the outputs. Ref: 1 fF on every output.

| Cell | Corner | Loop | Nodes | Vbal (V) | Saddle (V) | tau_a node A | tau_a node B | tau_a | tau_b balance open | tau_b balance ref | tau_b saddle open | tau_b saddle ref | growth open | growth ref | saddle against growth, open (%) | ref (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 42.47 | 56.31 | 48.90 | 65.86 | 65.48 | 66.16 | 65.80 | 65.72 | 65.37 | +0.67 | +0.66 |
| sg13g2_dfrbp_1 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 83.32 | 21.21 | 42.04 | 90.52 | 86.58 | 92.04 | 87.70 | 91.31 | 86.89 | +0.80 | +0.94 |
| sg13g2_dfrbp_2 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 42.47 | 63.87 | 52.08 | 67.06 | 66.73 | 67.36 | 67.05 | 66.88 | 66.57 | +0.73 | +0.72 |
| sg13g2_dfrbp_2 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 100.82 | 21.21 | 46.25 | 106.76 | 102.52 | 109.32 | 104.61 | 108.63 | 103.78 | +0.64 | +0.80 |
| sg13g2_dfrbpq_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 42.47 | 45.37 | 43.90 | 63.14 | 63.14 | 63.45 | 63.45 | 63.12 | 63.12 | +0.51 | +0.51 |
| sg13g2_dfrbpq_1 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 58.11 | 21.21 | 35.11 | 65.64 | 65.64 | 66.05 | 66.04 | 65.56 | 65.56 | +0.74 | +0.74 |
| sg13g2_sdfrbp_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 42.47 | 55.00 | 48.33 | 65.68 | 65.28 | 65.95 | 65.57 | 65.53 | 65.15 | +0.65 | +0.64 |
| sg13g2_sdfrbp_1 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 80.36 | 21.21 | 41.29 | 87.85 | 83.85 | 89.42 | 85.02 | 88.76 | 84.28 | +0.74 | +0.89 |
| sg13g2_dlhq_1 | tt | master | qint qint_b | 0.5995 | 0.6069, 0.5832 | 45.70 | 21.01 | 30.98 | 66.85 | 62.68 | 65.54 | 62.38 | 64.88 | 61.82 | +1.02 | +0.90 |
| sg13g2_dllrq_1 | tt | master | qint qint_b | 0.5995 | 0.6080, 0.5832 | 42.32 | 26.06 | 33.21 | 70.95 | 66.64 | 69.68 | 66.43 | 69.58 | 66.39 | +0.14 | +0.05 |
| sg13g2_dfrbp_1 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 82.03 | 101.66 | 91.32 | 119.91 | 119.38 | 120.41 | 119.88 | 119.52 | 119.00 | +0.75 | +0.74 |
| sg13g2_dfrbp_1 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 158.56 | 40.77 | 80.40 | 174.49 | 166.56 | 175.56 | 167.38 | 174.04 | 165.68 | +0.87 | +1.02 |
| sg13g2_dfrbp_2 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 82.03 | 114.64 | 96.98 | 121.68 | 121.21 | 122.18 | 121.70 | 121.21 | 120.75 | +0.80 | +0.79 |
| sg13g2_dfrbp_2 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 190.02 | 40.77 | 88.02 | 206.68 | 197.97 | 208.52 | 199.51 | 207.06 | 197.80 | +0.71 | +0.86 |
| sg13g2_dfrbpq_1 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 82.03 | 82.43 | 82.23 | 115.87 | 115.88 | 116.36 | 116.36 | 115.66 | 115.66 | +0.61 | +0.61 |
| sg13g2_dfrbpq_1 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 112.04 | 40.77 | 67.59 | 125.89 | 125.89 | 126.19 | 126.20 | 125.10 | 125.10 | +0.87 | +0.87 |
| sg13g2_sdfrbp_1 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 82.03 | 99.36 | 90.28 | 119.66 | 119.08 | 120.11 | 119.53 | 119.24 | 118.68 | +0.73 | +0.72 |
| sg13g2_sdfrbp_1 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 153.04 | 40.77 | 78.99 | 169.33 | 161.27 | 170.54 | 162.22 | 169.13 | 160.64 | +0.83 | +0.98 |
| sg13g2_dlhq_1 | ss | master | qint qint_b | 0.5407 | 0.5461, 0.5282 | 89.52 | 38.09 | 58.40 | 125.19 | 117.86 | 125.44 | 118.73 | 124.11 | 117.53 | +1.08 | +1.02 |
| sg13g2_dllrq_1 | ss | master | qint qint_b | 0.5400 | 0.5459, 0.5282 | 82.88 | 47.52 | 62.76 | 132.04 | 124.56 | 132.42 | 125.57 | 132.30 | 125.49 | +0.08 | +0.06 |
| sg13g2_dfrbp_1 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.95 | 31.68 | 26.97 | 38.38 | 38.09 | 38.39 | 38.13 | 38.16 | 37.91 | +0.62 | +0.60 |
| sg13g2_dfrbp_1 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 44.92 | 11.41 | 22.64 | 48.37 | 46.58 | 50.24 | 47.92 | 49.87 | 47.52 | +0.73 | +0.86 |
| sg13g2_dfrbp_2 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.95 | 36.11 | 28.79 | 39.33 | 39.08 | 39.31 | 39.09 | 39.05 | 38.82 | +0.68 | +0.68 |
| sg13g2_dfrbp_2 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 54.78 | 11.41 | 25.00 | 56.44 | 54.60 | 59.63 | 57.18 | 59.29 | 56.77 | +0.58 | +0.72 |
| sg13g2_dfrbpq_1 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.95 | 25.41 | 24.15 | 36.30 | 36.30 | 36.38 | 36.38 | 36.22 | 36.22 | +0.44 | +0.44 |
| sg13g2_dfrbpq_1 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 31.01 | 11.41 | 18.81 | 35.60 | 35.60 | 35.99 | 35.99 | 35.77 | 35.77 | +0.64 | +0.64 |
| sg13g2_sdfrbp_1 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.95 | 30.94 | 26.65 | 38.25 | 37.94 | 38.24 | 37.96 | 38.01 | 37.74 | +0.59 | +0.58 |
| sg13g2_sdfrbp_1 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 43.29 | 11.41 | 22.23 | 46.98 | 45.16 | 48.88 | 46.53 | 48.55 | 46.16 | +0.68 | +0.80 |
| sg13g2_dlhq_1 | ff | master | qint qint_b | 0.6595 | 0.6696, 0.6379 | 24.22 | 11.81 | 16.91 | 36.78 | 34.44 | 34.65 | 33.43 | 34.35 | 33.18 | +0.87 | +0.74 |
| sg13g2_dllrq_1 | ff | master | qint qint_b | 0.6618 | 0.6754, 0.6377 | 22.34 | 14.70 | 18.12 | 39.66 | 37.16 | 37.44 | 36.16 | 37.41 | 36.17 | +0.09 | -0.04 |
| sg13g2_dfrbp_1 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.79 | 54.91 | 47.91 | 64.46 | 64.08 | 64.40 | 64.04 | 63.93 | 63.59 | +0.73 | +0.72 |
| sg13g2_dfrbp_1 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 81.61 | 20.69 | 41.09 | 89.39 | 85.27 | 90.21 | 85.84 | 89.45 | 85.00 | +0.85 | +0.99 |
| sg13g2_dfrbp_2 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.79 | 62.34 | 51.04 | 65.66 | 65.33 | 65.56 | 65.25 | 65.04 | 64.74 | +0.80 | +0.79 |
| sg13g2_dfrbp_2 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 98.78 | 20.69 | 45.21 | 105.98 | 101.51 | 107.49 | 102.72 | 106.75 | 101.85 | +0.69 | +0.85 |
| sg13g2_dfrbpq_1 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.79 | 44.19 | 42.97 | 61.74 | 61.75 | 61.77 | 61.77 | 61.43 | 61.43 | +0.56 | +0.56 |
| sg13g2_dfrbpq_1 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 56.89 | 20.69 | 34.31 | 64.30 | 64.30 | 64.44 | 64.44 | 63.94 | 63.94 | +0.79 | +0.79 |
| sg13g2_sdfrbp_1 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.79 | 53.64 | 47.35 | 64.29 | 63.89 | 64.22 | 63.84 | 63.76 | 63.39 | +0.71 | +0.70 |
| sg13g2_sdfrbp_1 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 78.70 | 20.69 | 40.35 | 86.80 | 82.61 | 87.71 | 83.28 | 87.02 | 82.50 | +0.80 | +0.94 |
| sg13g2_dlhq_1 | sf | master | qint qint_b | 0.6317 | 0.6374, 0.6189 | 45.03 | 20.57 | 30.44 | 65.78 | 61.63 | 65.01 | 61.51 | 64.39 | 60.98 | +0.96 | +0.87 |
| sg13g2_dllrq_1 | sf | master | qint qint_b | 0.6321 | 0.6390, 0.6188 | 41.70 | 25.54 | 32.63 | 69.96 | 65.65 | 69.27 | 65.65 | 69.19 | 65.61 | +0.12 | +0.06 |
| sg13g2_dfrbp_1 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 43.09 | 57.02 | 49.57 | 70.10 | 69.53 | 70.94 | 70.39 | 70.47 | 69.93 | +0.66 | +0.66 |
| sg13g2_dfrbp_1 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 84.83 | 21.61 | 42.81 | 90.90 | 87.07 | 93.05 | 88.70 | 92.33 | 87.89 | +0.78 | +0.92 |
| sg13g2_dfrbp_2 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 43.09 | 64.69 | 52.80 | 71.94 | 71.43 | 72.87 | 72.37 | 72.35 | 71.85 | +0.73 | +0.72 |
| sg13g2_dfrbp_2 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 102.59 | 21.61 | 47.08 | 106.92 | 102.80 | 110.44 | 105.67 | 109.75 | 104.84 | +0.63 | +0.79 |
| sg13g2_dfrbpq_1 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 43.09 | 45.90 | 44.47 | 66.15 | 66.15 | 66.84 | 66.84 | 66.50 | 66.50 | +0.50 | +0.50 |
| sg13g2_dfrbpq_1 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 59.20 | 21.61 | 35.76 | 66.37 | 66.37 | 67.02 | 67.02 | 66.55 | 66.55 | +0.70 | +0.70 |
| sg13g2_sdfrbp_1 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 43.09 | 55.69 | 48.99 | 69.82 | 69.23 | 70.60 | 70.02 | 70.15 | 69.58 | +0.64 | +0.63 |
| sg13g2_sdfrbp_1 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 81.81 | 21.61 | 42.04 | 88.26 | 84.37 | 90.42 | 85.99 | 89.76 | 85.25 | +0.73 | +0.87 |
| sg13g2_dlhq_1 | fs | master | qint qint_b | 0.5664 | 0.5751, 0.5471 | 46.28 | 21.37 | 31.45 | 67.83 | 63.54 | 66.01 | 63.07 | 65.32 | 62.50 | +1.06 | +0.91 |
| sg13g2_dllrq_1 | fs | master | qint qint_b | 0.5661 | 0.5760, 0.5471 | 42.86 | 26.51 | 33.71 | 72.03 | 67.60 | 70.21 | 67.19 | 70.10 | 67.16 | +0.16 | +0.04 |

## Hand estimate by node

| Cell | Corner | Loop | Node | C (fF) | Drivers | gm_n + gm_p (uA/V) | tau (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | master | net6 | 4.51 | XN6 XP5 | 106 | 42.47 |
| sg13g2_dfrbp_1 | tt | master | net4 | 14.1 | XN8 XP8 | 250 | 56.31 |
| sg13g2_dfrbp_1 | tt | slave | net5 | 9.1 | XN11 XP10 | 109 | 83.32 |
| sg13g2_dfrbp_1 | tt | slave | net2 | 2.32 | XN12 XP12 | 110 | 21.21 |
| sg13g2_dfrbp_2 | tt | master | net6 | 4.51 | XN6 XP5 | 106 | 42.47 |
| sg13g2_dfrbp_2 | tt | master | net4 | 16 | XN8 XP8 | 250 | 63.87 |
| sg13g2_dfrbp_2 | tt | slave | net5 | 11 | XN11 XP10 | 109 | 100.82 |
| sg13g2_dfrbp_2 | tt | slave | net2 | 2.32 | XN12 XP12 | 110 | 21.21 |
| sg13g2_dfrbpq_1 | tt | master | net6 | 4.51 | XN6 XP5 | 106 | 42.47 |
| sg13g2_dfrbpq_1 | tt | master | net4 | 11.4 | XN8 XP8 | 250 | 45.37 |
| sg13g2_dfrbpq_1 | tt | slave | net5 | 6.35 | XN11 XP10 | 109 | 58.11 |
| sg13g2_dfrbpq_1 | tt | slave | net2 | 2.32 | XN12 XP12 | 110 | 21.21 |
| sg13g2_sdfrbp_1 | tt | master | net6 | 4.51 | XN12 XP11 | 106 | 42.47 |
| sg13g2_sdfrbp_1 | tt | master | net4 | 13.8 | XN14 XP14 | 250 | 55.00 |
| sg13g2_sdfrbp_1 | tt | slave | net5 | 8.78 | XN17 XP16 | 109 | 80.36 |
| sg13g2_sdfrbp_1 | tt | slave | net2 | 2.32 | XN18 XP18 | 110 | 21.21 |
| sg13g2_dlhq_1 | tt | master | qint | 5.12 | XP5 XN6 | 112 | 45.70 |
| sg13g2_dlhq_1 | tt | master | qint_b | 5.58 | XP7 XN7 | 266 | 21.01 |
| sg13g2_dllrq_1 | tt | master | qint | 4.74 | XN6 XP5 | 112 | 42.32 |
| sg13g2_dllrq_1 | tt | master | qint_b | 6.23 | XN7 XP7 | 239 | 26.06 |
| sg13g2_dfrbp_1 | ss | master | net6 | 4.35 | XN6 XP5 | 53.1 | 82.03 |
| sg13g2_dfrbp_1 | ss | master | net4 | 13.3 | XN8 XP8 | 131 | 101.66 |
| sg13g2_dfrbp_1 | ss | slave | net5 | 8.63 | XN11 XP10 | 54.4 | 158.56 |
| sg13g2_dfrbp_1 | ss | slave | net2 | 2.26 | XN12 XP12 | 55.4 | 40.77 |
| sg13g2_dfrbp_2 | ss | master | net6 | 4.35 | XN6 XP5 | 53.1 | 82.03 |
| sg13g2_dfrbp_2 | ss | master | net4 | 15.1 | XN8 XP8 | 131 | 114.64 |
| sg13g2_dfrbp_2 | ss | slave | net5 | 10.3 | XN11 XP10 | 54.4 | 190.02 |
| sg13g2_dfrbp_2 | ss | slave | net2 | 2.26 | XN12 XP12 | 55.4 | 40.77 |
| sg13g2_dfrbpq_1 | ss | master | net6 | 4.35 | XN6 XP5 | 53.1 | 82.03 |
| sg13g2_dfrbpq_1 | ss | master | net4 | 10.8 | XN8 XP8 | 131 | 82.43 |
| sg13g2_dfrbpq_1 | ss | slave | net5 | 6.09 | XN11 XP10 | 54.4 | 112.04 |
| sg13g2_dfrbpq_1 | ss | slave | net2 | 2.26 | XN12 XP12 | 55.4 | 40.77 |
| sg13g2_sdfrbp_1 | ss | master | net6 | 4.35 | XN12 XP11 | 53.1 | 82.03 |
| sg13g2_sdfrbp_1 | ss | master | net4 | 13 | XN14 XP14 | 131 | 99.36 |
| sg13g2_sdfrbp_1 | ss | slave | net5 | 8.33 | XN17 XP16 | 54.4 | 153.04 |
| sg13g2_sdfrbp_1 | ss | slave | net2 | 2.26 | XN18 XP18 | 55.4 | 40.77 |
| sg13g2_dlhq_1 | ss | master | qint | 4.97 | XP5 XN6 | 55.6 | 89.52 |
| sg13g2_dlhq_1 | ss | master | qint_b | 5.31 | XP7 XN7 | 140 | 38.09 |
| sg13g2_dllrq_1 | ss | master | qint | 4.6 | XN6 XP5 | 55.5 | 82.88 |
| sg13g2_dllrq_1 | ss | master | qint_b | 6 | XN7 XP7 | 126 | 47.52 |
| sg13g2_dfrbp_1 | ff | master | net6 | 4.68 | XN6 XP5 | 204 | 22.95 |
| sg13g2_dfrbp_1 | ff | master | net4 | 14.9 | XN8 XP8 | 470 | 31.68 |
| sg13g2_dfrbp_1 | ff | slave | net5 | 9.61 | XN11 XP10 | 214 | 44.92 |
| sg13g2_dfrbp_1 | ff | slave | net2 | 2.4 | XN12 XP12 | 210 | 11.41 |
| sg13g2_dfrbp_2 | ff | master | net6 | 4.68 | XN6 XP5 | 204 | 22.95 |
| sg13g2_dfrbp_2 | ff | master | net4 | 17 | XN8 XP8 | 470 | 36.11 |
| sg13g2_dfrbp_2 | ff | slave | net5 | 11.7 | XN11 XP10 | 214 | 54.78 |
| sg13g2_dfrbp_2 | ff | slave | net2 | 2.4 | XN12 XP12 | 210 | 11.41 |
| sg13g2_dfrbpq_1 | ff | master | net6 | 4.68 | XN6 XP5 | 204 | 22.95 |
| sg13g2_dfrbpq_1 | ff | master | net4 | 11.9 | XN8 XP8 | 470 | 25.41 |
| sg13g2_dfrbpq_1 | ff | slave | net5 | 6.63 | XN11 XP10 | 214 | 31.01 |
| sg13g2_dfrbpq_1 | ff | slave | net2 | 2.4 | XN12 XP12 | 210 | 11.41 |
| sg13g2_sdfrbp_1 | ff | master | net6 | 4.68 | XN12 XP11 | 204 | 22.95 |
| sg13g2_sdfrbp_1 | ff | master | net4 | 14.5 | XN14 XP14 | 470 | 30.94 |
| sg13g2_sdfrbp_1 | ff | slave | net5 | 9.26 | XN17 XP16 | 214 | 43.29 |
| sg13g2_sdfrbp_1 | ff | slave | net2 | 2.4 | XN18 XP18 | 210 | 11.41 |
| sg13g2_dlhq_1 | ff | master | qint | 5.29 | XP5 XN6 | 219 | 24.22 |
| sg13g2_dlhq_1 | ff | master | qint_b | 5.87 | XP7 XN7 | 497 | 11.81 |
| sg13g2_dllrq_1 | ff | master | qint | 4.9 | XN6 XP5 | 219 | 22.34 |
| sg13g2_dllrq_1 | ff | master | qint_b | 6.49 | XN7 XP7 | 441 | 14.70 |
| sg13g2_dfrbp_1 | sf | master | net6 | 4.51 | XN6 XP5 | 108 | 41.79 |
| sg13g2_dfrbp_1 | sf | master | net4 | 14.1 | XN8 XP8 | 257 | 54.91 |
| sg13g2_dfrbp_1 | sf | slave | net5 | 9.12 | XN11 XP10 | 112 | 81.61 |
| sg13g2_dfrbp_1 | sf | slave | net2 | 2.32 | XN12 XP12 | 112 | 20.69 |
| sg13g2_dfrbp_2 | sf | master | net6 | 4.51 | XN6 XP5 | 108 | 41.79 |
| sg13g2_dfrbp_2 | sf | master | net4 | 16 | XN8 XP8 | 257 | 62.34 |
| sg13g2_dfrbp_2 | sf | slave | net5 | 11 | XN11 XP10 | 112 | 98.78 |
| sg13g2_dfrbp_2 | sf | slave | net2 | 2.32 | XN12 XP12 | 112 | 20.69 |
| sg13g2_dfrbpq_1 | sf | master | net6 | 4.51 | XN6 XP5 | 108 | 41.79 |
| sg13g2_dfrbpq_1 | sf | master | net4 | 11.3 | XN8 XP8 | 257 | 44.19 |
| sg13g2_dfrbpq_1 | sf | slave | net5 | 6.36 | XN11 XP10 | 112 | 56.89 |
| sg13g2_dfrbpq_1 | sf | slave | net2 | 2.32 | XN12 XP12 | 112 | 20.69 |
| sg13g2_sdfrbp_1 | sf | master | net6 | 4.51 | XN12 XP11 | 108 | 41.79 |
| sg13g2_sdfrbp_1 | sf | master | net4 | 13.8 | XN14 XP14 | 257 | 53.64 |
| sg13g2_sdfrbp_1 | sf | slave | net5 | 8.8 | XN17 XP16 | 112 | 78.70 |
| sg13g2_sdfrbp_1 | sf | slave | net2 | 2.32 | XN18 XP18 | 112 | 20.69 |
| sg13g2_dlhq_1 | sf | master | qint | 5.12 | XP5 XN6 | 114 | 45.03 |
| sg13g2_dlhq_1 | sf | master | qint_b | 5.6 | XP7 XN7 | 272 | 20.57 |
| sg13g2_dllrq_1 | sf | master | qint | 4.75 | XN6 XP5 | 114 | 41.70 |
| sg13g2_dllrq_1 | sf | master | qint_b | 6.24 | XN7 XP7 | 244 | 25.54 |
| sg13g2_dfrbp_1 | fs | master | net6 | 4.51 | XN6 XP5 | 105 | 43.09 |
| sg13g2_dfrbp_1 | fs | master | net4 | 14 | XN8 XP8 | 246 | 57.02 |
| sg13g2_dfrbp_1 | fs | slave | net5 | 9.09 | XN11 XP10 | 107 | 84.83 |
| sg13g2_dfrbp_1 | fs | slave | net2 | 2.32 | XN12 XP12 | 108 | 21.61 |
| sg13g2_dfrbp_2 | fs | master | net6 | 4.51 | XN6 XP5 | 105 | 43.09 |
| sg13g2_dfrbp_2 | fs | master | net4 | 15.9 | XN8 XP8 | 246 | 64.69 |
| sg13g2_dfrbp_2 | fs | slave | net5 | 11 | XN11 XP10 | 107 | 102.59 |
| sg13g2_dfrbp_2 | fs | slave | net2 | 2.32 | XN12 XP12 | 108 | 21.61 |
| sg13g2_dfrbpq_1 | fs | master | net6 | 4.51 | XN6 XP5 | 105 | 43.09 |
| sg13g2_dfrbpq_1 | fs | master | net4 | 11.3 | XN8 XP8 | 246 | 45.90 |
| sg13g2_dfrbpq_1 | fs | slave | net5 | 6.34 | XN11 XP10 | 107 | 59.20 |
| sg13g2_dfrbpq_1 | fs | slave | net2 | 2.32 | XN12 XP12 | 108 | 21.61 |
| sg13g2_sdfrbp_1 | fs | master | net6 | 4.51 | XN12 XP11 | 105 | 43.09 |
| sg13g2_sdfrbp_1 | fs | master | net4 | 13.7 | XN14 XP14 | 246 | 55.69 |
| sg13g2_sdfrbp_1 | fs | slave | net5 | 8.76 | XN17 XP16 | 107 | 81.81 |
| sg13g2_sdfrbp_1 | fs | slave | net2 | 2.32 | XN18 XP18 | 108 | 21.61 |
| sg13g2_dlhq_1 | fs | master | qint | 5.12 | XP5 XN6 | 111 | 46.28 |
| sg13g2_dlhq_1 | fs | master | qint_b | 5.58 | XP7 XN7 | 261 | 21.37 |
| sg13g2_dllrq_1 | fs | master | qint | 4.74 | XN6 XP5 | 111 | 42.86 |
| sg13g2_dllrq_1 | fs | master | qint_b | 6.23 | XN7 XP7 | 235 | 26.51 |

## Where the methods part

- Master loops (30): tau_a differs from tau_b at the balance point (outputs open) by -54.3% to -20.3%. The reference load moves tau_b by -6.4% to +0.0%, and tau_b at the saddle differs from the balance point's by -5.8% to +1.3%.
- Slave loops (20): tau_a differs from tau_b at the balance point (outputs open) by -57.4% to -46.1%. The reference load moves tau_b by -4.8% to -0.0%, and tau_b at the saddle differs from the balance point's by +0.2% to +5.7%.

The hand estimate leaves out the output conductance of each stage and the feedback through the transcapacitances, and counts the data device of a clocked stack as if its source sat at the rail. tau_b keeps all of them, so the table above, not tau_a, is the reference that the transient method is judged beside.

## The saddle against the growth

Every loop meets the 2% bound at both loads; the largest difference is 1.08%.

![tau_a and tau_b against corner](release2_ab_tau.png)
