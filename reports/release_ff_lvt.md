# Accuracy summary at FF, LVT

Written by `python -m utmost_fin.report.summary build-release/FF_lvt --flavour lvt --corner FF` (run 20261221-162242-e3273f) from the build folder `build-release/FF_lvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-155754-6464bd | -4.83e-05% (off, 27.953 nm, NFIN 3) |
| pmos | 20261221-155758-42e584 | +5.23e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

36 committed cases, tables of runs 20261221-155754-6464bd and 20261221-155758-42e584.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -4.56% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.54% | bulge_pmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 1.05e-06 | 3.94e-07 | 8.65e-14 | 1.72e-11 to 1.03e-10 |
| nmos | 20.00 | off | 2.09e-11 | 7.84e-12 | 4.18e-15 | 4.21e-22 to 2.52e-21 |
| pmos | 20.00 | on | 1.31e-06 | 4.91e-07 | 2.14e-13 | 2.05e-11 to 1.23e-10 |
| pmos | 20.00 | off | 1.34e-11 | 9.32e-12 | 4.3e-12 | 9.95e-23 to 2.63e-21 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-160030-86e8fd | +0.199% | 196 pW, 67.2 pW | -0.302% | 1.74 ps, 3.6 ps |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-155801-062d07 | +0.046% | 154 pW, 52.2 pW | -0.198% | 1.42 ps, 3.28 ps |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-155831-141bac | +0.097% | 192 pW, 62.4 pW | -0.303% | 1.65 ps, 3.17 ps |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-155900-414df7 | +0.047% | 129 pW, 39.5 pW | -0.239% | 1 ps, 2.79 ps |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-155921-8d3835 | +0.053% | 237 pW, 88.4 pW | -0.614% | 0.555 ps, 2 ps |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-160334-e5ecde | -0.132% | 163 pW, 64.5 pW | -0.258% | 1.16 ps, 3.27 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L | 20261221-160030-86e8fd | 20 | 35.3% | -38.4% to -28.7% | left out |
| DFFHQNx1_ASAP7_75t_L | 20261221-155801-062d07 | 8 | 35.9% | -40.0% to -31.0% | left out |
| DFFLQNx2_ASAP7_75t_L | 20261221-155831-141bac | 8 | 35.9% | -40.6% to -30.0% | left out |
| DHLx1_ASAP7_75t_L | 20261221-155900-414df7 | 6 | 36.1% | -37.6% to -33.1% | left out |
| ICGx2_ASAP7_75t_L | 20261221-155921-8d3835 | 12 | 34.2% | -37.7% to -32.6% | left out |
| SDFHx1_ASAP7_75t_L | 20261221-160334-e5ecde | 32 | 35.4% | -40.1% to -30.2% | left out |

The kit's INVx1 in the same op, in the run of this summary (20261221-162242-e3273f):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 186.0 | 328.3 | -43.3% |
| (A * !Y) | 164.8 | 220.7 | -25.3% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-160643-927693): 36 of 36 states within 2% or 0.5 pW, worst +0.031% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (!CLK * !D * !SE * SI * !QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-162242-e3273f), launch flop DFFHQNx1_ASAP7_75t_L__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 34.74 | 33.22 | +4.57% |
| fall | 35.36 | 34.25 | +3.24% |
