# Accuracy summary at TT, SLVT

Written by `python -m utmost_fin.report.summary build-release/TT_slvt --flavour slvt` (run 20261221-164210-d29be7) from the build folder `build-release/TT_slvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-162151-a12a78 | -3.50e-05% (off, 27.953 nm, NFIN 3) |
| pmos | 20261221-162153-2a8744 | +3.90e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

36 committed cases, tables of runs 20261221-162151-a12a78 and 20261221-162153-2a8744.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -3.65% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.47% | bulge_pmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 8.43e-07 | 3.16e-07 | 7.17e-14 | 1.03e-11 to 6.21e-11 |
| nmos | 20.00 | off | 4.31e-10 | 1.62e-10 | 5.99e-12 | 1.37e-19 to 8.22e-19 |
| pmos | 20.00 | on | 9.66e-07 | 3.62e-07 | 1.18e-13 | 1.08e-11 to 6.48e-11 |
| pmos | 20.00 | off | 6.14e-10 | 2.31e-10 | 6.41e-13 | 2.96e-19 to 1.77e-18 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-162404-3d9ec9 | +0.021% | 3.1e+03 pW, 1.29e+03 pW | -0.192% | 2.07 ps, 4.03 ps |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-162155-0a92ec | +0.011% | 2.48e+03 pW, 1.01e+03 pW | -0.150% | 1.66 ps, 3.74 ps |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-162219-332e2d | +0.009% | 3.17e+03 pW, 1.25e+03 pW | -0.212% | 1.78 ps, 3.48 ps |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-162247-62e20d | +0.009% | 2.09e+03 pW, 764 pW | -0.240% | 1.19 ps, 3.96 ps |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-162308-c16baa | +0.010% | 3.68e+03 pW, 1.66e+03 pW | -0.195% | 0.569 ps, 2 ps |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-162642-32d9a2 | +0.014% | 2.53e+03 pW, 1.2e+03 pW | -0.140% | 1.3 ps, 3.65 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL | 20261221-162404-3d9ec9 | 20 | 32.4% | -36.5% to -24.5% | left out |
| DFFHQNx1_ASAP7_75t_SL | 20261221-162155-0a92ec | 8 | 32.2% | -38.0% to -26.3% | left out |
| DFFLQNx2_ASAP7_75t_SL | 20261221-162219-332e2d | 8 | 32.2% | -39.1% to -25.2% | left out |
| DHLx1_ASAP7_75t_SL | 20261221-162247-62e20d | 6 | 32.3% | -34.3% to -29.7% | left out |
| ICGx2_ASAP7_75t_SL | 20261221-162308-c16baa | 12 | 30.7% | -34.8% to -27.8% | left out |
| SDFHx1_ASAP7_75t_SL | 20261221-162642-32d9a2 | 32 | 31.5% | -38.4% to -25.7% | left out |

The kit's INVx1 in the same op, in the run of this summary (20261221-164210-d29be7):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 2883.9 | 5143.2 | -43.9% |
| (A * !Y) | 4032.7 | 5064.1 | -20.4% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-162948-c9ade0): 36 of 36 states within 2% or 0.5 pW, worst -0.003% (DFFASRHQNx1_ASAP7_75t_SL__all_neck7 (sliced), (CLK * !D * !RESETN * SETN * QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-164210-d29be7), launch flop DFFHQNx1_ASAP7_75t_SL__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 37.77 | 36.06 | +4.74% |
| fall | 38.61 | 37.52 | +2.92% |
