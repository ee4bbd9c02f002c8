# Accuracy summary at SS, LVT

Written by `python -m utmost_fin.report.summary build-release/SS_lvt --flavour lvt --corner SS` (run 20261221-162231-2ab646) from the build folder `build-release/SS_lvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-160713-f3d19e | -2.86e-05% (off, 27.953 nm, NFIN 3) |
| pmos | 20261221-160716-377b9a | +2.82e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

36 committed cases, tables of runs 20261221-160713-f3d19e and 20261221-160716-377b9a.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | bulge_nmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -2.72% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.45% | bulge_nmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 7.13e-07 | 2.67e-07 | 8.08e-14 | 4.8e-12 to 2.88e-11 |
| nmos | 20.00 | off | 2.73e-10 | 1.16e-10 | 2.9e-11 | 8.32e-20 to 3.78e-19 |
| pmos | 20.00 | on | 6.91e-07 | 2.59e-07 | 7.26e-14 | 3.85e-12 to 2.31e-11 |
| pmos | 20.00 | off | 7.08e-10 | 2.63e-10 | -1.15e-12 | 4.66e-19 to 2.85e-18 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-160953-460aa4 | +0.014% | 2.42e+03 pW, 1.36e+03 pW | -0.128% | 4.4 ps, 7.25 ps |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-160718-867871 | +0.005% | 1.95e+03 pW, 1.04e+03 pW | -0.132% | 3.53 ps, 6.57 ps |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-160751-4082f5 | +0.004% | 2.56e+03 pW, 1.33e+03 pW | -0.143% | 3.29 ps, 5.82 ps |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-160828-84486f | +0.005% | 1.65e+03 pW, 786 pW | -0.149% | 3.12 ps, 6.91 ps |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-160849-0ca111 | +0.005% | 2.78e+03 pW, 1.66e+03 pW | -0.137% | 1.17 ps, 3.54 ps |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-161321-0986c6 | +0.010% | 2e+03 pW, 1.34e+03 pW | -0.108% | 2.9 ps, 6.45 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L | 20261221-160953-460aa4 | 20 | 25.2% | -29.7% to -18.7% | left out |
| DFFHQNx1_ASAP7_75t_L | 20261221-160718-867871 | 8 | 24.9% | -31.4% to -20.0% | kept |
| DFFLQNx2_ASAP7_75t_L | 20261221-160751-4082f5 | 8 | 25.0% | -32.9% to -19.2% | left out |
| DHLx1_ASAP7_75t_L | 20261221-160828-84486f | 6 | 25.0% | -26.9% to -22.9% | kept |
| ICGx2_ASAP7_75t_L | 20261221-160849-0ca111 | 12 | 23.5% | -27.6% to -21.1% | kept |
| SDFHx1_ASAP7_75t_L | 20261221-161321-0986c6 | 32 | 24.3% | -32.0% to -19.4% | kept |

The kit's INVx1 in the same op, in the run of this summary (20261221-162231-2ab646):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 2077.6 | 3506.2 | -40.7% |
| (A * !Y) | 5175.1 | 6157.8 | -16.0% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-161706-81ffd2): 36 of 36 states within 2% or 0.5 pW, worst +0.006% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-162231-2ab646), launch flop DFFHQNx1_ASAP7_75t_L__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 66.43 | 63.06 | +5.34% |
| fall | 64.64 | 62.31 | +3.73% |
