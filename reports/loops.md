# Regeneration of the master and slave loops

Made by `balancepoint loops` at commit 3a1ac80, 2026-12-20 00:37 UTC.

Each loop is held closed (the master with the clock at its closed level, a flip-flop's slave with the clock at the other level), its balance point and saddle are found as in release 1, and the loop is released from the saddle with 0.2 mV of imbalance. The time constant is the time the separation of the two storage nodes takes to grow from 5 mV to 50 mV, divided by ln 10. This is the linear growth around the saddle, not one of the three tau methods of release 2.

| Cell | Loop | Load on each output | Nodes | Vbal (V) | Saddle (V) | tau (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | master | none | net6 net4 | 0.5970 | 0.6004, 0.5891 | 66.11 |
| sg13g2_dfrbp_1 | slave | none | net5 net2 | 0.5870 | 0.5907, 0.5835 | 92.64 |
| sg13g2_dfrbp_1 | master | 10f | net6 net4 | 0.5970 | 0.6004, 0.5891 | 64.94 |
| sg13g2_dfrbp_1 | master | 30f | net6 net4 | 0.5970 | 0.6004, 0.5891 | 64.71 |
| sg13g2_dfrbp_2 | master | none | net6 net4 | 0.5970 | 0.6004, 0.5891 | 67.30 |
| sg13g2_dfrbp_2 | slave | none | net5 net2 | 0.5870 | 0.5907, 0.5835 | 110.51 |
| sg13g2_dfrbp_2 | master | 10f | net6 net4 | 0.5970 | 0.6004, 0.5891 | 65.82 |
| sg13g2_dfrbp_2 | master | 30f | net6 net4 | 0.5970 | 0.6004, 0.5891 | 65.26 |
| sg13g2_dlhq_1 | master | none | qint qint_b | 0.5995 | 0.6069, 0.5832 | 63.53 |
| sg13g2_dlhq_1 | master | 10f | qint qint_b | 0.5995 | 0.6069, 0.5832 | 55.49 |
| sg13g2_dlhq_1 | master | 30f | qint qint_b | 0.5995 | 0.6069, 0.5832 | 53.82 |

With a 5 ns clock at 50% duty and t_resolve = 4.9 ns at tt, a master-only exponent overstates the MTBF of each flip-flop by the factor below against t_high/tau_master + (t_resolve - t_high)/tau_slave.

| Cell | tau master (ps) | tau slave (ps) | MTBF overstated by |
|---|---|---|---|
| sg13g2_dfrbp_1 | 66.1 | 92.6 | 3.29e+04 |
| sg13g2_dfrbp_2 | 67.3 | 110.5 | 1.14e+06 |
