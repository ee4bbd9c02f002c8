# Accuracy summary at FF, RVT

Written by `python -m utmost_fin.report.summary build-release/FF_rvt --corner FF` (run 20261221-112451-163891) from the build folder `build-release/FF_rvt/`.

## Device tables

| type | run | unseen points, worst error |
|---|---|---|
| nmos | 20261221-111808-d72250 | +1.01e-03% (off, 27.953 nm, NFIN 1) |
| pmos | 20261221-111810-fd884d | +5.36e-05% (on, 16.343 nm, NFIN 1) |

## Equivalent device against sliced

42 committed cases, tables of runs 20261221-111808-d72250 and 20261221-111810-fd884d.

| figure | worst | case |
|---|---|---|
| Ion, equivalent against sliced | -0.0000% | neck_pmos_f3_s5 |
| Ioff, equivalent against sliced | +0.0000% | neck_nmos_f2_s1 |
| Ioff with Lon (EGL) against Iest | -3.48% | bulge_pmos_f2_s1 |
| Ion with Loff (EGL) against Iest | +0.58% | bulge_pmos_f2_s1 |

## Beta as measured at 20 nm

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 1.13e-06 | 4.25e-07 | 1.5e-13 | 1.61e-11 to 9.65e-11 |
| nmos | 20.00 | off | 7.44e-13 | 2.81e-13 | -1.62e-15 | 3.02e-24 to 1.78e-23 |
| pmos | 20.00 | on | 1.35e-06 | 5.04e-07 | 2.57e-13 | 1.81e-11 to 1.09e-10 |
| pmos | 20.00 | off | 1.96e-12 | 7.48e-13 | 1.69e-14 | 2.84e-24 to 1.65e-23 |

## Cell gates (equivalent against sliced, same deck)

| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-102959-52499b | +0.667% | 14 pW, 9.46 pW | -0.249% | 2.23 ps, 4.48 ps |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-081821-89578a | +0.209% | 11.1 pW, 7.02 pW | -0.223% | 1.88 ps, 4.07 ps |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-081725-53afb5 | -0.201% | 0.519 pW, 6.44 pW | -0.096% | 0.192 ps, 4.17 ps |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-081801-68c92f | +0.056% | 7.26 pW, 6.99 pW | -0.002% | 1.8 ps, 3.22 ps |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-082726-93e5da | +0.246% | 14.1 pW, 7.89 pW | -0.434% | 2.06 ps, 3.9 ps |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-082816-4c5e55 | +0.554% | 9.34 pW, 5.31 pW | +0.372% | 1.39 ps, 3.46 ps |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-085403-e3f510 | -0.297% | 17 pW, 12.5 pW | -0.400% | 0.721 ps, 2 ps |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-105953-2c2b68 | -2.248% | 13 pW, 8.1 pW | -0.209% | 1.55 ps, 4.11 ps |

## Undistorted leakage against the kit

Each cell's median error over its drawn states is held to 25%. A cell over it keeps its timing, and its leakage groups are left out of the library, in the drawn cell and every variant.

| cell | measured in run | states | median error | range | leakage groups |
|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | 20261221-102959-52499b | 20 | 18.7% | -21.2% to -15.5% | kept |
| DFFHQNx1_ASAP7_75t_R | 20261221-081725-53afb5 | 8 | 20.0% | -20.8% to -17.2% | kept |
| DFFLQNx2_ASAP7_75t_R | 20261221-082726-93e5da | 8 | 19.9% | -21.4% to -17.6% | kept |
| DHLx1_ASAP7_75t_R | 20261221-082816-4c5e55 | 6 | 20.4% | -21.1% to -17.6% | kept |
| ICGx2_ASAP7_75t_R | 20261221-085403-e3f510 | 12 | 20.2% | -23.0% to -16.8% | kept |
| SDFHx1_ASAP7_75t_R | 20261221-105953-2c2b68 | 32 | 20.0% | -21.3% to -17.5% | kept |

The kit's INVx1 in the same op, in the run of this summary (20261221-112451-163891):

| state | ours (pW) | kit (pW) | error |
|---|---|---|---|
| (!A * Y) | 37.2 | 45.8 | -18.8% |
| (A * !Y) | 14.6 | 19.4 | -25.1% |

## Second leakage simulation

The lowest and the highest state of every cell of the library and of each variant's sliced netlist, held by a 100 us transient and read at its end (run 20261221-111822-336315): 44 of 44 states within 2% or 0.5 pW, worst -0.146% (DFFASRHQNx1_ASAP7_75t_R (drawn), (CLK * D * RESETN * !SETN * !QN)).

## Timed path (two DFFHQNx1 and the kit's INVx1)

Simulated and timed in the run of this summary (20261221-112451-163891), launch flop DFFHQNx1_ASAP7_75t_R__all_neck7.

| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|
| rise | 43.44 | 41.46 | +4.77% |
| fall | 43.48 | 41.93 | +3.70% |
