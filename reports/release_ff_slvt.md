# Accuracy summary at FF, SLVT

Written by `python -m utmost_fin.report.summary build-release/FF_slvt --flavour slvt --corner FF` (run 20261221-164220-b44235) from the build folder `build-release/FF_slvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-163013-616ead | -4.30e-05% (off, 27.953 nm, NFIN 3) |
| pmos | 20261221-163016-374d63 | +4.97e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

36 committed cases, tables of runs 20261221-163013-616ead and 20261221-163016-374d63.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -4.60% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.50% | bulge_pmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 9.55e-07 | 3.58e-07 | 3.62e-14 | 1.72e-11 to 1.03e-10 |
| nmos | 20.00 | off | 2.94e-10 | 1.1e-10 | 1.07e-14 | 6.55e-20 to 3.93e-19 |
| pmos | 20.00 | on | 1.23e-06 | 4.62e-07 | 1.58e-13 | 2.14e-11 to 1.28e-10 |
| pmos | 20.00 | off | 3.32e-10 | 1.2e-10 | -6.74e-12 | 7.13e-20 to 4.59e-19 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-163224-9e943c | +0.038% | 2.34e+03 pW, 796 pW | -0.216% | 1.4 ps, 2.95 ps |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-163019-0350e3 | +0.018% | 1.87e+03 pW, 625 pW | -0.192% | 1.13 ps, 2.69 ps |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-163044-3a76ca | +0.013% | 2.36e+03 pW, 756 pW | -0.260% | 1.37 ps, 2.73 ps |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-163113-c37618 | +0.024% | 1.58e+03 pW, 472 pW | +0.781% | 0.779 ps, 2.3 ps |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-163132-49dec4 | +0.013% | 2.83e+03 pW, 1.05e+03 pW | +0.245% | 0.471 ps, 2 ps |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-163503-92fbe5 | +0.039% | 1.95e+03 pW, 762 pW | -0.208% | 0.892 ps, 2.77 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL | 20261221-163224-9e943c | 20 | 36.6% | -39.9% to -29.2% | left out |
| DFFHQNx1_ASAP7_75t_SL | 20261221-163019-0350e3 | 8 | 36.5% | -41.2% to -31.1% | left out |
| DFFLQNx2_ASAP7_75t_SL | 20261221-163044-3a76ca | 8 | 36.5% | -42.0% to -30.1% | left out |
| DHLx1_ASAP7_75t_SL | 20261221-163113-c37618 | 6 | 36.6% | -38.4% to -34.1% | left out |
| ICGx2_ASAP7_75t_SL | 20261221-163132-49dec4 | 12 | 35.2% | -38.7% to -32.6% | left out |
| SDFHx1_ASAP7_75t_SL | 20261221-163503-92fbe5 | 32 | 35.9% | -41.5% to -30.5% | left out |

The kit's INVx1 in the same op, in the run of this summary (20261221-164220-b44235):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 2056.9 | 3760.5 | -45.3% |
| (A * !Y) | 2122.7 | 2833.6 | -25.1% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-163820-b6288e): 36 of 36 states within 2% or 0.5 pW, worst -0.009% (ICGx2_ASAP7_75t_SL__all_neck7 (sliced), (!CLK * !ENA * !SE * !GCLK)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-164220-b44235), launch flop DFFHQNx1_ASAP7_75t_SL__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 29.46 | 28.26 | +4.25% |
| fall | 30.53 | 29.71 | +2.76% |
