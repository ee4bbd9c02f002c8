# Accuracy summary at SS, SLVT

Written by `python -m utmost_fin.report.summary build-release/SS_slvt --flavour slvt --corner SS` (run 20261221-171236-a235e2) from the build folder `build-release/SS_slvt/`.

This report reads the second SS build (cell runs 20261221-170249-b75d1f to 20261221-170823-e0b2d0, tables runs 20261221-170243-dad4e3 and 20261221-170247-4c4a95). The committed `liberty/utmost_fin_SEQ_SLVT_SS.lib` and its release summary come from the first build (cell runs 20261221-163846-80c251 to 20261221-164411-d88e66, library run 20261221-164703-5022a4), whose folder was lost before this report was written. The second build wrote a library that equals the committed one but for the run ids of its header. The full-tables rebuild of SLVT replaces both.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-170243-dad4e3 | +2.69e-05% (on, 16.343 nm, NFIN 1) |
| pmos | 20261221-170247-4c4a95 | +2.87e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

36 committed cases, tables of runs 20261221-170243-dad4e3 and 20261221-170247-4c4a95.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | -0.0000% | neck_nmos_f3_s1 |
| Ioff with Lon (EGL) against Iest | -2.41% | bulge_nmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.39% | bulge_nmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 7.01e-07 | 2.63e-07 | 6.96e-14 | 5.57e-12 to 3.34e-11 |
| nmos | 20.00 | off | 1.78e-09 | 6.72e-10 | 7.38e-12 | 3.23e-18 to 1.91e-17 |
| pmos | 20.00 | on | 7.03e-07 | 2.64e-07 | 7.51e-14 | 4.7e-12 to 2.82e-11 |
| pmos | 20.00 | off | 4.27e-09 | 1.6e-09 | 2.13e-13 | 1.85e-17 to 1.11e-16 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-170530-12cdd3 | +0.009% | 1.46e+04 pW, 9.43e+03 pW | -0.137% | 3.43 ps, 6.25 ps |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-170249-b75d1f | +0.006% | 1.19e+04 pW, 6.66e+03 pW | -0.123% | 2.75 ps, 6.16 ps |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-170322-6fa40a | +0.005% | 1.56e+04 pW, 8.51e+03 pW | -0.164% | 2.57 ps, 4.7 ps |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-170400-55c64f | +0.005% | 9.98e+03 pW, 5e+03 pW | -0.144% | 2.43 ps, 5.95 ps |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-170422-ddc93f | +0.005% | 1.68e+04 pW, 1.06e+04 pW | -0.126% | 0.908 ps, 3.05 ps |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-170823-e0b2d0 | +0.006% | 1.21e+04 pW, 8.49e+03 pW | -0.112% | 2.11 ps, 5.12 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL | 20261221-170530-12cdd3 | 20 | 24.8% | -29.3% to -18.4% | kept |
| DFFHQNx1_ASAP7_75t_SL | 20261221-170249-b75d1f | 8 | 24.6% | -31.0% to -19.7% | kept |
| DFFLQNx2_ASAP7_75t_SL | 20261221-170322-6fa40a | 8 | 24.7% | -32.4% to -18.9% | kept |
| DHLx1_ASAP7_75t_SL | 20261221-170400-55c64f | 6 | 24.8% | -26.5% to -22.7% | kept |
| ICGx2_ASAP7_75t_SL | 20261221-170422-ddc93f | 12 | 23.3% | -27.2% to -20.9% | kept |
| SDFHx1_ASAP7_75t_SL | 20261221-170823-e0b2d0 | 32 | 24.0% | -31.6% to -19.1% | kept |

The kit's INVx1 in the same op, in the run of this summary (20261221-171236-a235e2):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 13576.6 | 22612.5 | -40.0% |
| (A * !Y) | 32758.0 | 38785.6 | -15.5% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-171139-dcdd88): 36 of 36 states within 2% or 0.5 pW, worst -0.001% (SDFHx1_ASAP7_75t_SL__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-171236-a235e2), launch flop DFFHQNx1_ASAP7_75t_SL__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 52.19 | 49.65 | +5.12% |
| fall | 52.04 | 50.54 | +2.96% |
