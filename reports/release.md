# Accuracy summary at TT, RVT

Written by `python -m utmost_fin.report.summary build-release/TT_rvt` (run 20261221-110856-921773) from the build folder `build-release/TT_rvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-091413-1447e3 | +4.00e-05% (off, 16.343 nm, NFIN 1) |
| pmos | 20261221-091416-e721db | +4.01e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

42 committed cases, tables of runs 20261221-091413-1447e3 and 20261221-091416-e721db.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | +0.0664% | near_rect_pmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -2.69% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.57% | bulge_nmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 9.33e-07 | 3.5e-07 | 1.19e-13 | 8.37e-12 to 5.02e-11 |
| nmos | 20.00 | off | 2.23e-12 | 8.35e-13 | 2.33e-15 | 9.11e-24 to 5.49e-23 |
| pmos | 20.00 | on | 9.94e-07 | 3.73e-07 | 1.55e-13 | 7.91e-12 to 4.75e-11 |
| pmos | 20.00 | off | 5.79e-12 | 2.18e-12 | 9.74e-15 | 2.6e-23 to 1.55e-22 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-091853-ee934b | +0.427% | 29 pW, 13.8 pW | -0.268% | 3.45 ps, 6.37 ps |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-091517-4364fe | +0.189% | 23.1 pW, 10.7 pW | -0.177% | 2.91 ps, 5.81 ps |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-091418-9e6fd5 | -0.068% | 0.893 pW, 9.38 pW | -0.089% | 0.313 ps, 5.97 ps |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-091456-c9a22f | -0.051% | 12.9 pW, 8 pW | -0.002% | 2.97 ps, 4.47 ps |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-091546-6e26aa | +0.292% | 29.7 pW, 12.9 pW | -0.273% | 2.84 ps, 5.36 ps |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-091631-52cf34 | +0.084% | 19.5 pW, 8.06 pW | -0.164% | 2.17 ps, 4.97 ps |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-091703-04d8d7 | +0.241% | 34.3 pW, 17.8 pW | -0.317% | 0.962 ps, 2.51 ps |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-092338-1939e8 | +0.584% | 23.5 pW, 13 pW | -0.178% | 2.41 ps, 5.81 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | 20261221-091853-ee934b | 20 | 26.5% | -29.2% to -21.4% | left out |
| DFFHQNx1_ASAP7_75t_R | 20261221-091418-9e6fd5 | 8 | 27.3% | -30.6% to -23.7% | left out |
| DFFLQNx2_ASAP7_75t_R | 20261221-091546-6e26aa | 8 | 27.3% | -31.2% to -23.1% | left out |
| DHLx1_ASAP7_75t_R | 20261221-091631-52cf34 | 6 | 27.5% | -28.4% to -24.6% | left out |
| ICGx2_ASAP7_75t_R | 20261221-091703-04d8d7 | 12 | 25.6% | -28.6% to -24.9% | left out |
| SDFHx1_ASAP7_75t_R | 20261221-092338-1939e8 | 32 | 26.9% | -30.7% to -22.8% | left out |

The kit's INVx1 in the same op, in the run of this summary (20261221-110856-921773):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 35.4 | 53.3 | -33.6% |
| (A * !Y) | 38.8 | 49.0 | -20.8% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-092831-d18d33): 44 of 44 states within 2% or 0.5 pW, worst +0.281% (DFFLQNx2_ASAP7_75t_R__all_neck7 (sliced), (!CLK * !D * QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-110856-921773), launch flop DFFHQNx1_ASAP7_75t_R__bulge_end.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 62.45 | 59.14 | +5.59% |
| fall | 61.71 | 59.22 | +4.19% |
