# Constraint trials: start after the write against start from the op

Run 20261220-195117-d1ba49: `python -m utmost_fin.report.constraint_start`. The point is the removal of SETN on DFFASRHQNx1_ASAP7_75t_R__all_neck7 with D 0, RESETN 1, SETN at 5 ps and CLK at 20 ps. The library's trials start from the op of the written state, seeded by the nodes within 5% of a rail at the end of the write transient. The other start takes every node where the write transient left it (`.ic` and `uic`, no op), after the inputs were held for the given time more, and is measured here for comparison only. The last column starts from the op's own node voltages with `.ic` and `uic`, which shows what the start without an op moves by itself.

| netlist | from the op (ps) | after the write, held 0 ns | 1 ns | 100 ns | 10 us | op's nodes, `uic` |
|---|---|---|---|---|---|---|
| equivalent | 33.0 | 30.0 | 29.0 | 30.0 | 32.0 | 32.0 |
| sliced | 33.0 | 30.0 | 29.0 | 30.0 | 32.0 | 32.0 |

Equivalent netlist, nodes that differ by more than 10 mV between the two starts, the write held 0 ns more (25 nodes, largest 8 shown):

| node | after the write (V) | op (V) | difference (mV) |
|---|---|---|---|
| xdut.n_m20_d | 0.3002 | 0.6999 | -399.7 |
| xdut.n_13_7 | 0.3002 | 0.6999 | -399.7 |
| xdut.n_13_1 | 0.3002 | 0.6999 | -399.7 |
| xdut.x_pm_dffasrhqnx1_asap7_75t_r__all_neck7%13.13 | 0.3002 | 0.6999 | -399.7 |
| xdut.x_pm_dffasrhqnx1_asap7_75t_r__all_neck7%13.12 | 0.3002 | 0.6999 | -399.7 |
| xdut.n_13_9 | 0.3002 | 0.6999 | -399.7 |
| xdut.x_pm_dffasrhqnx1_asap7_75t_r__all_neck7%13.14 | 0.3002 | 0.6999 | -399.7 |
| xdut.x_pm_dffasrhqnx1_asap7_75t_r__all_neck7%13.15 | 0.3002 | 0.6999 | -399.7 |

Equivalent netlist, nodes that differ by more than 10 mV between the two starts, the write held 10000 ns more (0 nodes, largest 8 shown):

None.
