# Accuracy summary at SS, RVT

Written by `python -m utmost_fin.report.summary build-release/SS_rvt --corner SS` (run 20261221-091522-b522e0) from the build folder `build-release/SS_rvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-085843-5d306f | -3.19e-05% (off, 27.953 nm, NFIN 3) |
| pmos | 20261221-085846-339591 | +2.63e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

42 committed cases, tables of runs 20261221-085843-5d306f and 20261221-085846-339591.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | bulge_nmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -2.92% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.56% | bulge_nmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 7.02e-07 | 2.63e-07 | 6.53e-14 | 3.68e-12 to 2.21e-11 |
| nmos | 20.00 | off | 3.31e-11 | 2.88e-11 | 2.58e-11 | 4.02e-21 to 5.59e-21 |
| pmos | 20.00 | on | 6.39e-07 | 2.4e-07 | 7.01e-14 | 2.77e-12 to 1.66e-11 |
| pmos | 20.00 | off | 9e-11 | 4.61e-11 | 1.76e-11 | 1.72e-20 to 6.08e-20 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-090330-bf3b0d | +0.035% | 367 pW, 226 pW | -0.133% | 6.05 ps, 8.94 ps |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-085950-003d68 | +0.012% | 297 pW, 164 pW | -0.134% | 4.92 ps, 8.7 ps |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-085848-498218 | +0.003% | 9.06 pW, 140 pW | -0.067% | 0.541 ps, 8.97 ps |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-085927-c637b0 | -0.006% | 112 pW, 139 pW | -0.002% | 5.74 ps, 6.85 ps |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-090019-def0a6 | +0.030% | 389 pW, 200 pW | -0.143% | 4.54 ps, 8.5 ps |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-090111-c4223b | +0.013% | 250 pW, 117 pW | -0.127% | 4.31 ps, 8.52 ps |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-090142-b1a841 | +0.009% | 422 pW, 246 pW | -0.176% | 1.63 ps, 4.37 ps |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-090837-7cb1ab | -0.016% | 302 pW, 201 pW | -0.105% | 4.25 ps, 8.69 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | 20261221-090330-bf3b0d | 20 | 24.1% | -28.6% to -18.3% | kept |
| DFFHQNx1_ASAP7_75t_R | 20261221-085848-498218 | 8 | 23.9% | -30.4% to -19.4% | kept |
| DFFLQNx2_ASAP7_75t_R | 20261221-090019-def0a6 | 8 | 24.1% | -31.9% to -18.7% | kept |
| DHLx1_ASAP7_75t_R | 20261221-090111-c4223b | 6 | 24.0% | -25.7% to -22.0% | kept |
| ICGx2_ASAP7_75t_R | 20261221-090142-b1a841 | 12 | 22.6% | -26.5% to -20.4% | kept |
| SDFHx1_ASAP7_75t_R | 20261221-090837-7cb1ab | 32 | 23.3% | -31.0% to -18.9% | kept |

The kit's INVx1 in the same op, in the run of this summary (20261221-091522-b522e0):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 268.3 | 453.2 | -40.8% |
| (A * !Y) | 806.7 | 961.1 | -16.1% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-091340-0ce33e): 44 of 44 states within 2% or 0.5 pW, worst +0.031% (DFFLQNx2_ASAP7_75t_R__all_neck7 (sliced), (!CLK * !D * QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-091522-b522e0), launch flop DFFHQNx1_ASAP7_75t_R__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 91.65 | 86.71 | +5.70% |
| fall | 87.75 | 84.13 | +4.29% |
