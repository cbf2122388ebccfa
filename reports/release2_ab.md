# Release 2 (a) and (b): tau by hand estimate and by the linearised cell

Made by `balancepoint release2ab --jobs 6` at commit 8f92471, 2026-12-22 03:27 UTC. It covers 30 cell-corners: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 at tt, ss, ff, sf, fs.
The run took 47.8 s of wall time on 6 workers.

Each loop is held closed: the master with the clock at its closed level, and a flip-flop's slave with the clock at the other level, its storage nodes found by the same tracer. Its balance point and saddle are found as in release 1.

The hand estimate (a) gives each storage node tau = C / (gm_n + gm_p), with C the node's total capacitance summed from the devices' operating-point figures (overlaps and junctions included, with the nets that a closed switch joins to it) and gm of the devices that drive the node with their gates on the other node. In a clocked inverter those are the data devices. We count each data device's own gm at its bias in the stack, and the clock switch between it and the node adds nothing, so the source degeneration of the stack is not counted. The loop's tau_a is the geometric mean of the two nodes' figures. For the master loop, C and gm are release 1's own figures (the summed node capacitance and the device benches); the slave has no device benches, so its gm is PSP's operating-point gm at its balance point, which is the figure that the device benches reproduce.

The linearised cell (b) assembles the nodal matrices G and C of the whole cell from PSP's operating-point figures of every device: gm, gds and gmb, and the 4 by 4 terminal capacitance matrix with the overlaps cgsol and cgdol and the junctions cjd and cjs added. Inputs and supplies are held, and the balance point's tie is left out. Each device's figures are stamped on the ends that PSP takes as drain and source, the one at the higher potential being an nMOS drain, whatever order the netlist names them in. We chose the operating-point figures over AC runs because one operating point gives every device of the cell, so the eigenproblem needs no further simulation. Release 1 holds the master devices' gm and gds against finite differences and their gate capacitances and drain junctions against AC; gmb, the drain and source charge rows and the devices outside the master latch are PSP's figures as it reports them, and the growth from the saddle below is their check. The one root of det(s C + G) = 0 with a positive real part gives tau_b = 1/s, and a run fails when there is none, more than one, or a complex one. It is solved at the balance point and at the saddle, with the outputs open and with 1 fF on every output (Q, and Q_N where the cell has it). That reference load is the first load index of the kit's clock-to-Q tables, and the transient method of release 2 (c) is to use it too.

The second simulation releases the loop from the saddle with 0.05 mV of imbalance and times the separation of the storage nodes from 0.5 mV to 5 mV, where the growth is still linear. tau_b at the saddle must lie within 2% of it at the same load.

## Time constants

All times in ps. Open: no load on the outputs. Ref: 1 fF on every output.

| Cell | Corner | Loop | Nodes | Vbal (V) | Saddle (V) | tau_a node A | tau_a node B | tau_a | tau_b balance open | tau_b balance ref | tau_b saddle open | tau_b saddle ref | growth open | growth ref | saddle against growth, open (%) | ref (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 41.98 | 56.31 | 48.62 | 65.54 | 65.17 | 65.85 | 65.49 | 65.72 | 65.37 | +0.19 | +0.18 |
| sg13g2_dfrbp_1 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 82.56 | 21.21 | 41.85 | 90.31 | 86.37 | 91.83 | 87.49 | 91.31 | 86.89 | +0.57 | +0.69 |
| sg13g2_dfrbp_2 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 41.98 | 63.87 | 51.78 | 66.73 | 66.41 | 67.04 | 66.72 | 66.88 | 66.57 | +0.24 | +0.23 |
| sg13g2_dfrbp_2 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 100.06 | 21.21 | 46.07 | 106.58 | 102.34 | 109.15 | 104.42 | 108.63 | 103.78 | +0.48 | +0.62 |
| sg13g2_dfrbpq_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 41.98 | 45.37 | 43.64 | 62.86 | 62.86 | 63.16 | 63.16 | 63.12 | 63.12 | +0.06 | +0.06 |
| sg13g2_dfrbpq_1 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 57.34 | 21.21 | 34.87 | 65.37 | 65.37 | 65.77 | 65.77 | 65.56 | 65.56 | +0.32 | +0.32 |
| sg13g2_sdfrbp_1 | tt | master | net6 net4 | 0.5970 | 0.6004, 0.5891 | 41.98 | 55.00 | 48.05 | 65.37 | 64.97 | 65.64 | 65.26 | 65.53 | 65.15 | +0.17 | +0.16 |
| sg13g2_sdfrbp_1 | tt | slave | net5 net2 | 0.5870 | 0.5907, 0.5835 | 79.59 | 21.21 | 41.09 | 87.64 | 83.63 | 89.21 | 84.80 | 88.76 | 84.28 | +0.51 | +0.62 |
| sg13g2_dlhq_1 | tt | master | qint qint_b | 0.5995 | 0.6069, 0.5832 | 44.67 | 21.01 | 30.63 | 66.24 | 62.12 | 64.97 | 61.84 | 64.88 | 61.82 | +0.15 | +0.04 |
| sg13g2_dllrq_1 | tt | master | qint qint_b | 0.5995 | 0.6080, 0.5832 | 42.32 | 26.06 | 33.21 | 70.95 | 66.64 | 69.68 | 66.43 | 69.58 | 66.39 | +0.14 | +0.05 |
| sg13g2_dfrbp_1 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 80.98 | 101.66 | 90.74 | 119.28 | 118.75 | 119.78 | 119.25 | 119.52 | 119.00 | +0.22 | +0.21 |
| sg13g2_dfrbp_1 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 156.82 | 40.77 | 79.96 | 174.02 | 166.07 | 175.09 | 166.88 | 174.04 | 165.68 | +0.60 | +0.72 |
| sg13g2_dfrbp_2 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 80.98 | 114.64 | 96.35 | 121.03 | 120.56 | 121.52 | 121.05 | 121.21 | 120.75 | +0.26 | +0.25 |
| sg13g2_dfrbp_2 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 188.29 | 40.77 | 87.62 | 206.28 | 197.55 | 208.13 | 199.09 | 207.06 | 197.80 | +0.51 | +0.65 |
| sg13g2_dfrbpq_1 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 80.98 | 82.43 | 81.70 | 115.29 | 115.29 | 115.77 | 115.77 | 115.66 | 115.66 | +0.10 | +0.10 |
| sg13g2_dfrbpq_1 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 110.30 | 40.77 | 67.06 | 125.28 | 125.27 | 125.58 | 125.58 | 125.10 | 125.10 | +0.38 | +0.38 |
| sg13g2_sdfrbp_1 | ss | master | net6 net4 | 0.5380 | 0.5405, 0.5322 | 80.98 | 99.36 | 89.70 | 119.03 | 118.46 | 119.48 | 118.91 | 119.24 | 118.68 | +0.20 | +0.20 |
| sg13g2_sdfrbp_1 | ss | slave | net5 net2 | 0.5305 | 0.5326, 0.5284 | 151.31 | 40.77 | 78.54 | 168.85 | 160.77 | 170.05 | 161.71 | 169.13 | 160.64 | +0.55 | +0.67 |
| sg13g2_dlhq_1 | ss | master | qint qint_b | 0.5407 | 0.5461, 0.5282 | 87.36 | 38.09 | 57.69 | 123.93 | 116.70 | 124.21 | 117.59 | 124.11 | 117.53 | +0.09 | +0.05 |
| sg13g2_dllrq_1 | ss | master | qint qint_b | 0.5400 | 0.5459, 0.5282 | 82.88 | 47.52 | 62.76 | 132.04 | 124.56 | 132.42 | 125.57 | 132.30 | 125.49 | +0.08 | +0.06 |
| sg13g2_dfrbp_1 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.68 | 31.68 | 26.81 | 38.20 | 37.91 | 38.21 | 37.95 | 38.16 | 37.91 | +0.13 | +0.13 |
| sg13g2_dfrbp_1 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 44.53 | 11.41 | 22.54 | 48.26 | 46.47 | 50.13 | 47.81 | 49.87 | 47.52 | +0.51 | +0.61 |
| sg13g2_dfrbp_2 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.68 | 36.11 | 28.62 | 39.14 | 38.89 | 39.12 | 38.89 | 39.05 | 38.82 | +0.19 | +0.18 |
| sg13g2_dfrbp_2 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 54.38 | 11.41 | 24.91 | 56.35 | 54.51 | 59.54 | 57.08 | 59.29 | 56.77 | +0.43 | +0.55 |
| sg13g2_dfrbpq_1 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.68 | 25.41 | 24.01 | 36.14 | 36.14 | 36.21 | 36.21 | 36.22 | 36.22 | -0.01 | -0.01 |
| sg13g2_dfrbpq_1 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 30.61 | 11.41 | 18.69 | 35.46 | 35.46 | 35.85 | 35.85 | 35.77 | 35.77 | +0.23 | +0.23 |
| sg13g2_sdfrbp_1 | ff | master | net6 net4 | 0.6577 | 0.6612, 0.6494 | 22.68 | 30.94 | 26.49 | 38.06 | 37.76 | 38.06 | 37.78 | 38.01 | 37.74 | +0.12 | +0.11 |
| sg13g2_sdfrbp_1 | ff | slave | net5 net2 | 0.6449 | 0.6521, 0.6383 | 42.90 | 11.41 | 22.12 | 46.87 | 45.05 | 48.77 | 46.41 | 48.55 | 46.16 | +0.45 | +0.55 |
| sg13g2_dlhq_1 | ff | master | qint qint_b | 0.6595 | 0.6696, 0.6379 | 23.66 | 11.81 | 16.71 | 36.44 | 34.14 | 34.36 | 33.15 | 34.35 | 33.18 | +0.03 | -0.10 |
| sg13g2_dllrq_1 | ff | master | qint qint_b | 0.6618 | 0.6754, 0.6377 | 22.34 | 14.70 | 18.12 | 39.66 | 37.16 | 37.44 | 36.16 | 37.41 | 36.17 | +0.09 | -0.04 |
| sg13g2_dfrbp_1 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.33 | 54.91 | 47.64 | 64.16 | 63.79 | 64.11 | 63.75 | 63.93 | 63.59 | +0.27 | +0.26 |
| sg13g2_dfrbp_1 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 80.82 | 20.69 | 40.89 | 89.18 | 85.05 | 90.00 | 85.62 | 89.45 | 85.00 | +0.62 | +0.73 |
| sg13g2_dfrbp_2 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.33 | 62.34 | 50.76 | 65.36 | 65.03 | 65.26 | 64.95 | 65.04 | 64.74 | +0.33 | +0.32 |
| sg13g2_dfrbp_2 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 97.99 | 20.69 | 45.02 | 105.80 | 101.32 | 107.31 | 102.53 | 106.75 | 101.85 | +0.52 | +0.66 |
| sg13g2_dfrbpq_1 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.33 | 44.19 | 42.74 | 61.48 | 61.48 | 61.51 | 61.51 | 61.43 | 61.43 | +0.13 | +0.13 |
| sg13g2_dfrbpq_1 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 56.09 | 20.69 | 34.07 | 64.02 | 64.02 | 64.16 | 64.16 | 63.94 | 63.94 | +0.35 | +0.35 |
| sg13g2_sdfrbp_1 | sf | master | net6 net4 | 0.6292 | 0.6310, 0.6251 | 41.33 | 53.64 | 47.08 | 64.00 | 63.60 | 63.93 | 63.55 | 63.76 | 63.39 | +0.26 | +0.25 |
| sg13g2_sdfrbp_1 | sf | slave | net5 net2 | 0.6216 | 0.6242, 0.6191 | 77.91 | 20.69 | 40.15 | 86.58 | 82.38 | 87.49 | 83.05 | 87.02 | 82.50 | +0.55 | +0.66 |
| sg13g2_dlhq_1 | sf | master | qint qint_b | 0.6317 | 0.6374, 0.6189 | 44.08 | 20.57 | 30.11 | 65.21 | 61.10 | 64.46 | 61.00 | 64.39 | 60.98 | +0.11 | +0.04 |
| sg13g2_dllrq_1 | sf | master | qint qint_b | 0.6321 | 0.6390, 0.6188 | 41.70 | 25.54 | 32.63 | 69.96 | 65.65 | 69.27 | 65.65 | 69.19 | 65.61 | +0.12 | +0.06 |
| sg13g2_dfrbp_1 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 42.57 | 57.02 | 49.27 | 69.74 | 69.18 | 70.58 | 70.04 | 70.47 | 69.93 | +0.16 | +0.16 |
| sg13g2_dfrbp_1 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 84.09 | 21.61 | 42.62 | 90.70 | 86.87 | 92.86 | 88.49 | 92.33 | 87.89 | +0.57 | +0.68 |
| sg13g2_dfrbp_2 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 42.57 | 64.69 | 52.48 | 71.57 | 71.06 | 72.50 | 72.01 | 72.35 | 71.85 | +0.21 | +0.21 |
| sg13g2_dfrbp_2 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 101.85 | 21.61 | 46.91 | 106.75 | 102.62 | 110.27 | 105.49 | 109.75 | 104.84 | +0.48 | +0.62 |
| sg13g2_dfrbpq_1 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 42.57 | 45.90 | 44.20 | 65.84 | 65.84 | 66.53 | 66.53 | 66.50 | 66.50 | +0.03 | +0.03 |
| sg13g2_dfrbpq_1 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 58.46 | 21.61 | 35.54 | 66.11 | 66.11 | 66.76 | 66.76 | 66.55 | 66.55 | +0.31 | +0.31 |
| sg13g2_sdfrbp_1 | fs | master | net6 net4 | 0.5639 | 0.5687, 0.5528 | 42.57 | 55.69 | 48.69 | 69.47 | 68.88 | 70.24 | 69.67 | 70.15 | 69.58 | +0.14 | +0.14 |
| sg13g2_sdfrbp_1 | fs | slave | net5 net2 | 0.5522 | 0.5569, 0.5476 | 81.07 | 21.61 | 41.85 | 88.06 | 84.16 | 90.22 | 85.78 | 89.76 | 85.25 | +0.51 | +0.62 |
| sg13g2_dlhq_1 | fs | master | qint qint_b | 0.5664 | 0.5751, 0.5471 | 45.19 | 21.37 | 31.08 | 67.19 | 62.96 | 65.43 | 62.52 | 65.32 | 62.50 | +0.16 | +0.03 |
| sg13g2_dllrq_1 | fs | master | qint qint_b | 0.5661 | 0.5760, 0.5471 | 42.86 | 26.51 | 33.71 | 72.03 | 67.60 | 70.21 | 67.19 | 70.10 | 67.16 | +0.16 | +0.04 |

## Hand estimate by node

| Cell | Corner | Loop | Node | C (fF) | Drivers | gm_n + gm_p (uA/V) | tau (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | master | net6 | 4.45 | XN6 XP5 | 106 | 41.98 |
| sg13g2_dfrbp_1 | tt | master | net4 | 14.1 | XN8 XP8 | 250 | 56.31 |
| sg13g2_dfrbp_1 | tt | slave | net5 | 9.02 | XN11 XP10 | 109 | 82.56 |
| sg13g2_dfrbp_1 | tt | slave | net2 | 2.32 | XN12 XP12 | 110 | 21.21 |
| sg13g2_dfrbp_2 | tt | master | net6 | 4.45 | XN6 XP5 | 106 | 41.98 |
| sg13g2_dfrbp_2 | tt | master | net4 | 16 | XN8 XP8 | 250 | 63.87 |
| sg13g2_dfrbp_2 | tt | slave | net5 | 10.9 | XN11 XP10 | 109 | 100.06 |
| sg13g2_dfrbp_2 | tt | slave | net2 | 2.32 | XN12 XP12 | 110 | 21.21 |
| sg13g2_dfrbpq_1 | tt | master | net6 | 4.45 | XN6 XP5 | 106 | 41.98 |
| sg13g2_dfrbpq_1 | tt | master | net4 | 11.4 | XN8 XP8 | 250 | 45.37 |
| sg13g2_dfrbpq_1 | tt | slave | net5 | 6.26 | XN11 XP10 | 109 | 57.34 |
| sg13g2_dfrbpq_1 | tt | slave | net2 | 2.32 | XN12 XP12 | 110 | 21.21 |
| sg13g2_sdfrbp_1 | tt | master | net6 | 4.45 | XN12 XP11 | 106 | 41.98 |
| sg13g2_sdfrbp_1 | tt | master | net4 | 13.8 | XN14 XP14 | 250 | 55.00 |
| sg13g2_sdfrbp_1 | tt | slave | net5 | 8.69 | XN17 XP16 | 109 | 79.59 |
| sg13g2_sdfrbp_1 | tt | slave | net2 | 2.32 | XN18 XP18 | 110 | 21.21 |
| sg13g2_dlhq_1 | tt | master | qint | 5.01 | XP5 XN6 | 112 | 44.67 |
| sg13g2_dlhq_1 | tt | master | qint_b | 5.58 | XP7 XN7 | 266 | 21.01 |
| sg13g2_dllrq_1 | tt | master | qint | 4.74 | XN6 XP5 | 112 | 42.32 |
| sg13g2_dllrq_1 | tt | master | qint_b | 6.23 | XN7 XP7 | 239 | 26.06 |
| sg13g2_dfrbp_1 | ss | master | net6 | 4.3 | XN6 XP5 | 53.1 | 80.98 |
| sg13g2_dfrbp_1 | ss | master | net4 | 13.3 | XN8 XP8 | 131 | 101.66 |
| sg13g2_dfrbp_1 | ss | slave | net5 | 8.53 | XN11 XP10 | 54.4 | 156.82 |
| sg13g2_dfrbp_1 | ss | slave | net2 | 2.26 | XN12 XP12 | 55.4 | 40.77 |
| sg13g2_dfrbp_2 | ss | master | net6 | 4.3 | XN6 XP5 | 53.1 | 80.98 |
| sg13g2_dfrbp_2 | ss | master | net4 | 15.1 | XN8 XP8 | 131 | 114.64 |
| sg13g2_dfrbp_2 | ss | slave | net5 | 10.2 | XN11 XP10 | 54.4 | 188.29 |
| sg13g2_dfrbp_2 | ss | slave | net2 | 2.26 | XN12 XP12 | 55.4 | 40.77 |
| sg13g2_dfrbpq_1 | ss | master | net6 | 4.3 | XN6 XP5 | 53.1 | 80.98 |
| sg13g2_dfrbpq_1 | ss | master | net4 | 10.8 | XN8 XP8 | 131 | 82.43 |
| sg13g2_dfrbpq_1 | ss | slave | net5 | 6 | XN11 XP10 | 54.4 | 110.30 |
| sg13g2_dfrbpq_1 | ss | slave | net2 | 2.26 | XN12 XP12 | 55.4 | 40.77 |
| sg13g2_sdfrbp_1 | ss | master | net6 | 4.3 | XN12 XP11 | 53.1 | 80.98 |
| sg13g2_sdfrbp_1 | ss | master | net4 | 13 | XN14 XP14 | 131 | 99.36 |
| sg13g2_sdfrbp_1 | ss | slave | net5 | 8.23 | XN17 XP16 | 54.4 | 151.31 |
| sg13g2_sdfrbp_1 | ss | slave | net2 | 2.26 | XN18 XP18 | 55.4 | 40.77 |
| sg13g2_dlhq_1 | ss | master | qint | 4.85 | XP5 XN6 | 55.6 | 87.36 |
| sg13g2_dlhq_1 | ss | master | qint_b | 5.31 | XP7 XN7 | 140 | 38.09 |
| sg13g2_dllrq_1 | ss | master | qint | 4.6 | XN6 XP5 | 55.5 | 82.88 |
| sg13g2_dllrq_1 | ss | master | qint_b | 6 | XN7 XP7 | 126 | 47.52 |
| sg13g2_dfrbp_1 | ff | master | net6 | 4.62 | XN6 XP5 | 204 | 22.68 |
| sg13g2_dfrbp_1 | ff | master | net4 | 14.9 | XN8 XP8 | 470 | 31.68 |
| sg13g2_dfrbp_1 | ff | slave | net5 | 9.52 | XN11 XP10 | 214 | 44.53 |
| sg13g2_dfrbp_1 | ff | slave | net2 | 2.4 | XN12 XP12 | 210 | 11.41 |
| sg13g2_dfrbp_2 | ff | master | net6 | 4.62 | XN6 XP5 | 204 | 22.68 |
| sg13g2_dfrbp_2 | ff | master | net4 | 17 | XN8 XP8 | 470 | 36.11 |
| sg13g2_dfrbp_2 | ff | slave | net5 | 11.6 | XN11 XP10 | 214 | 54.38 |
| sg13g2_dfrbp_2 | ff | slave | net2 | 2.4 | XN12 XP12 | 210 | 11.41 |
| sg13g2_dfrbpq_1 | ff | master | net6 | 4.62 | XN6 XP5 | 204 | 22.68 |
| sg13g2_dfrbpq_1 | ff | master | net4 | 11.9 | XN8 XP8 | 470 | 25.41 |
| sg13g2_dfrbpq_1 | ff | slave | net5 | 6.55 | XN11 XP10 | 214 | 30.61 |
| sg13g2_dfrbpq_1 | ff | slave | net2 | 2.4 | XN12 XP12 | 210 | 11.41 |
| sg13g2_sdfrbp_1 | ff | master | net6 | 4.62 | XN12 XP11 | 204 | 22.68 |
| sg13g2_sdfrbp_1 | ff | master | net4 | 14.5 | XN14 XP14 | 470 | 30.94 |
| sg13g2_sdfrbp_1 | ff | slave | net5 | 9.17 | XN17 XP16 | 214 | 42.90 |
| sg13g2_sdfrbp_1 | ff | slave | net2 | 2.4 | XN18 XP18 | 210 | 11.41 |
| sg13g2_dlhq_1 | ff | master | qint | 5.17 | XP5 XN6 | 219 | 23.66 |
| sg13g2_dlhq_1 | ff | master | qint_b | 5.87 | XP7 XN7 | 497 | 11.81 |
| sg13g2_dllrq_1 | ff | master | qint | 4.9 | XN6 XP5 | 219 | 22.34 |
| sg13g2_dllrq_1 | ff | master | qint_b | 6.49 | XN7 XP7 | 441 | 14.70 |
| sg13g2_dfrbp_1 | sf | master | net6 | 4.46 | XN6 XP5 | 108 | 41.33 |
| sg13g2_dfrbp_1 | sf | master | net4 | 14.1 | XN8 XP8 | 257 | 54.91 |
| sg13g2_dfrbp_1 | sf | slave | net5 | 9.03 | XN11 XP10 | 112 | 80.82 |
| sg13g2_dfrbp_1 | sf | slave | net2 | 2.32 | XN12 XP12 | 112 | 20.69 |
| sg13g2_dfrbp_2 | sf | master | net6 | 4.46 | XN6 XP5 | 108 | 41.33 |
| sg13g2_dfrbp_2 | sf | master | net4 | 16 | XN8 XP8 | 257 | 62.34 |
| sg13g2_dfrbp_2 | sf | slave | net5 | 11 | XN11 XP10 | 112 | 97.99 |
| sg13g2_dfrbp_2 | sf | slave | net2 | 2.32 | XN12 XP12 | 112 | 20.69 |
| sg13g2_dfrbpq_1 | sf | master | net6 | 4.46 | XN6 XP5 | 108 | 41.33 |
| sg13g2_dfrbpq_1 | sf | master | net4 | 11.3 | XN8 XP8 | 257 | 44.19 |
| sg13g2_dfrbpq_1 | sf | slave | net5 | 6.27 | XN11 XP10 | 112 | 56.09 |
| sg13g2_dfrbpq_1 | sf | slave | net2 | 2.32 | XN12 XP12 | 112 | 20.69 |
| sg13g2_sdfrbp_1 | sf | master | net6 | 4.46 | XN12 XP11 | 108 | 41.33 |
| sg13g2_sdfrbp_1 | sf | master | net4 | 13.8 | XN14 XP14 | 257 | 53.64 |
| sg13g2_sdfrbp_1 | sf | slave | net5 | 8.71 | XN17 XP16 | 112 | 77.91 |
| sg13g2_sdfrbp_1 | sf | slave | net2 | 2.32 | XN18 XP18 | 112 | 20.69 |
| sg13g2_dlhq_1 | sf | master | qint | 5.02 | XP5 XN6 | 114 | 44.08 |
| sg13g2_dlhq_1 | sf | master | qint_b | 5.6 | XP7 XN7 | 272 | 20.57 |
| sg13g2_dllrq_1 | sf | master | qint | 4.75 | XN6 XP5 | 114 | 41.70 |
| sg13g2_dllrq_1 | sf | master | qint_b | 6.24 | XN7 XP7 | 244 | 25.54 |
| sg13g2_dfrbp_1 | fs | master | net6 | 4.46 | XN6 XP5 | 105 | 42.57 |
| sg13g2_dfrbp_1 | fs | master | net4 | 14 | XN8 XP8 | 246 | 57.02 |
| sg13g2_dfrbp_1 | fs | slave | net5 | 9.01 | XN11 XP10 | 107 | 84.09 |
| sg13g2_dfrbp_1 | fs | slave | net2 | 2.32 | XN12 XP12 | 108 | 21.61 |
| sg13g2_dfrbp_2 | fs | master | net6 | 4.46 | XN6 XP5 | 105 | 42.57 |
| sg13g2_dfrbp_2 | fs | master | net4 | 15.9 | XN8 XP8 | 246 | 64.69 |
| sg13g2_dfrbp_2 | fs | slave | net5 | 10.9 | XN11 XP10 | 107 | 101.85 |
| sg13g2_dfrbp_2 | fs | slave | net2 | 2.32 | XN12 XP12 | 108 | 21.61 |
| sg13g2_dfrbpq_1 | fs | master | net6 | 4.46 | XN6 XP5 | 105 | 42.57 |
| sg13g2_dfrbpq_1 | fs | master | net4 | 11.3 | XN8 XP8 | 246 | 45.90 |
| sg13g2_dfrbpq_1 | fs | slave | net5 | 6.26 | XN11 XP10 | 107 | 58.46 |
| sg13g2_dfrbpq_1 | fs | slave | net2 | 2.32 | XN12 XP12 | 108 | 21.61 |
| sg13g2_sdfrbp_1 | fs | master | net6 | 4.46 | XN12 XP11 | 105 | 42.57 |
| sg13g2_sdfrbp_1 | fs | master | net4 | 13.7 | XN14 XP14 | 246 | 55.69 |
| sg13g2_sdfrbp_1 | fs | slave | net5 | 8.68 | XN17 XP16 | 107 | 81.07 |
| sg13g2_sdfrbp_1 | fs | slave | net2 | 2.32 | XN18 XP18 | 108 | 21.61 |
| sg13g2_dlhq_1 | fs | master | qint | 5 | XP5 XN6 | 111 | 45.19 |
| sg13g2_dlhq_1 | fs | master | qint_b | 5.58 | XP7 XN7 | 261 | 21.37 |
| sg13g2_dllrq_1 | fs | master | qint | 4.74 | XN6 XP5 | 111 | 42.86 |
| sg13g2_dllrq_1 | fs | master | qint_b | 6.23 | XN7 XP7 | 235 | 26.51 |

## Where the methods part

- Master loops (30): tau_a differs from tau_b at the balance point (outputs open) by -54.3% to -20.4%. The reference load moves tau_b by -6.3% to +0.0%, and tau_b at the saddle differs from the balance point's by -5.7% to +1.3%.
- Slave loops (20): tau_a differs from tau_b at the balance point (outputs open) by -57.5% to -46.2%. The reference load moves tau_b by -4.8% to +0.0%, and tau_b at the saddle differs from the balance point's by +0.2% to +5.7%.
- tau_a ranks the master loops in another order than tau_b at 5 of 5 corners (tt, ss, ff, sf, fs), so it cannot tell which cell regenerates faster. The widest case is sg13g2_dlhq_1 against sg13g2_dfrbp_2 at ss: tau_a 57.69 against 96.35 ps, tau_b 123.93 against 121.03 ps.

The hand estimate leaves out the output conductance of each stage and the feedback through the transcapacitances, and takes a stacked data device's gm as if the clock switch between it and the node were a short. tau_b keeps all of them, so the table above, not tau_a, is the reference that the transient method is judged beside.

## The saddle against the growth

Every loop meets the 2% bound at both loads; the largest difference is 0.73%.

![tau_a and tau_b against corner](release2_ab_tau.png)
