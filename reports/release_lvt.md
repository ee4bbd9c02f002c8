# Accuracy summary at TT, LVT

Written by `python -m utmost_fin.report.summary build-release/TT_lvt --flavour lvt` (run 20261221-160014-732f67) from the build folder `build-release/TT_lvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-154600-c34d71 | -3.98e-05% (off, 27.953 nm, NFIN 3) |
| pmos | 20261221-154605-8e3cd6 | +4.04e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

36 committed cases, tables of runs 20261221-154600-c34d71 and 20261221-154605-8e3cd6.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -4.01% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.50% | bulge_pmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 8.98e-07 | 3.37e-07 | 9.69e-14 | 9.73e-12 to 5.84e-11 |
| nmos | 20.00 | off | 5.81e-11 | 1.49e-11 | -6.77e-12 | 6.76e-23 to 8.06e-21 |
| pmos | 20.00 | on | 1e-06 | 3.76e-07 | 1.5e-13 | 9.76e-12 to 5.85e-11 |
| pmos | 20.00 | off | 5.68e-11 | 2.13e-11 | -2.41e-14 | 2.59e-21 to 1.56e-20 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-154855-d0cce8 | +0.061% | 318 pW, 127 pW | -0.157% | 2.6 ps, 4.95 ps |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-154608-e0b6b7 | +0.026% | 252 pW, 99.4 pW | -0.194% | 2.16 ps, 4.52 ps |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-154641-ffe17d | +0.031% | 320 pW, 122 pW | -0.213% | 2.22 ps, 4.2 ps |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-154716-71c123 | +0.030% | 212 pW, 75 pW | -0.186% | 1.58 ps, 3.87 ps |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-154739-334090 | -0.018% | 378 pW, 164 pW | -0.200% | 0.718 ps, 2 ps |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-155256-542c76 | +0.100% | 261 pW, 119 pW | -0.178% | 1.73 ps, 4.47 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L | 20261221-154855-d0cce8 | 20 | 32.8% | -36.8% to -24.8% | left out |
| DFFHQNx1_ASAP7_75t_L | 20261221-154608-e0b6b7 | 8 | 32.6% | -38.4% to -26.7% | left out |
| DFFLQNx2_ASAP7_75t_L | 20261221-154641-ffe17d | 8 | 32.6% | -39.4% to -25.6% | left out |
| DHLx1_ASAP7_75t_L | 20261221-154716-71c123 | 6 | 32.7% | -34.8% to -30.0% | left out |
| ICGx2_ASAP7_75t_L | 20261221-154739-334090 | 12 | 31.1% | -35.2% to -28.3% | left out |
| SDFHx1_ASAP7_75t_L | 20261221-155256-542c76 | 32 | 31.9% | -38.7% to -26.1% | left out |

The kit's INVx1 in the same op, in the run of this summary (20261221-160014-732f67):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 291.4 | 520.4 | -44.0% |
| (A * !Y) | 385.2 | 485.7 | -20.7% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-155721-f67213): 36 of 36 states within 2% or 0.5 pW, worst -0.020% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-160014-732f67), launch flop DFFHQNx1_ASAP7_75t_L__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 46.39 | 44.17 | +5.03% |
| fall | 46.42 | 44.86 | +3.46% |
