# DFFASRHQNx1_ASAP7_75t_R__all_neck7 at SS

Run 20261221-090330-bf3b0d: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- M0 = neck7_M0: Le 19.004 nm, NFINe 1.9963, Lon 19.111 nm, Loff 19.020 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9967, Lon 18.883 nm, Loff 18.801 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9952, Lon 18.849 nm, Loff 18.770 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9981, Lon 19.411 nm, Loff 19.380 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9990, Lon 19.298 nm, Loff 19.249 nm
- M5 = neck7_M5: Le 18.778 nm, NFINe 0.9973, Lon 18.934 nm, Loff 18.800 nm
- M6 = neck7_M6: Le 18.748 nm, NFINe 0.9983, Lon 18.845 nm, Loff 18.762 nm
- M7 = neck7_M7: Le 19.005 nm, NFINe 1.9959, Lon 19.123 nm, Loff 19.022 nm
- M8 = neck7_M8: Le 18.510 nm, NFINe 1.9957, Lon 18.634 nm, Loff 18.527 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9987, Lon 19.181 nm, Loff 19.118 nm
- M10 = neck7_M10: Le 19.364 nm, NFINe 1.9981, Lon 19.419 nm, Loff 19.372 nm
- M11 = neck7_M11: Le 18.954 nm, NFINe 1.9981, Lon 19.010 nm, Loff 18.963 nm
- M12 = neck7_M12: Le 18.822 nm, NFINe 1.9964, Lon 18.926 nm, Loff 18.838 nm
- M13 = neck7_M13: Le 18.716 nm, NFINe 1.9971, Lon 18.800 nm, Loff 18.728 nm
- M14 = neck7_M14: Le 18.738 nm, NFINe 1.9963, Lon 18.847 nm, Loff 18.754 nm
- M15 = neck7_M15: Le 18.910 nm, NFINe 2.9947, Lon 19.013 nm, Loff 18.926 nm
- M16 = neck7_M16: Le 19.240 nm, NFINe 1.9976, Lon 19.279 nm, Loff 19.253 nm
- M17 = neck7_M17: Le 19.204 nm, NFINe 1.9976, Lon 19.243 nm, Loff 19.217 nm
- M18 = neck7_M18: Le 18.859 nm, NFINe 2.9939, Lon 18.925 nm, Loff 18.881 nm
- M19 = neck7_M19: Le 19.071 nm, NFINe 2.9943, Lon 19.133 nm, Loff 19.092 nm
- M20 = neck7_M20: Le 19.235 nm, NFINe 1.9981, Lon 19.266 nm, Loff 19.246 nm
- M21 = neck7_M21: Le 19.411 nm, NFINe 1.9987, Lon 19.433 nm, Loff 19.419 nm
- M22 = neck7_M22: Le 19.429 nm, NFINe 1.9986, Lon 19.453 nm, Loff 19.437 nm
- M23 = neck7_M23: Le 18.745 nm, NFINe 0.9968, Lon 18.848 nm, Loff 18.778 nm
- M24 = neck7_M24: Le 19.304 nm, NFINe 0.9990, Lon 19.337 nm, Loff 19.315 nm
- M25 = neck7_M25: Le 18.453 nm, NFINe 1.9942, Lon 18.546 nm, Loff 18.483 nm
- M26 = neck7_M26: Le 19.106 nm, NFINe 1.9945, Lon 19.195 nm, Loff 19.136 nm
- M27 = neck7_M27: Le 19.245 nm, NFINe 0.9985, Lon 19.295 nm, Loff 19.262 nm
- M28 = neck7_M28: Le 19.183 nm, NFINe 0.9991, Lon 19.213 nm, Loff 19.193 nm
- M29 = neck7_M29: Le 18.933 nm, NFINe 0.9982, Lon 18.990 nm, Loff 18.952 nm
- M30 = neck7_M30: Le 19.441 nm, NFINe 0.9989, Lon 19.479 nm, Loff 19.454 nm
- M31 = neck7_M31: Le 19.286 nm, NFINe 0.9987, Lon 19.330 nm, Loff 19.301 nm
- M32 = neck7_M32: Le 18.565 nm, NFINe 2.9932, Lon 18.637 nm, Loff 18.588 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.03% (2391 against 2391 pW) | (CLK * !D * !RESETN * !SETN * !QN) | 367 pW at (CLK * !D * RESETN * SETN * !QN) | 226 pW | pass |
| arcs | -0.13% (62.42 against 62.5 ps) | SETN>QN:preset rise_delay_ps at 5 ps, 0.72 fF | 6.05 ps at CLK>QN:rising_edge rise_slew_ps at 80 ps, 11.52 fF | 8.94 ps | pass |
| egl_on against sliced | leakage -0.61%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.04%, arcs -0.23% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 2351.92 | 2629.05 | 2628.72 | 2612.58 | 2629.03 | 3293.52 | -28.6% |
| (!CLK * !D * !RESETN * SETN * QN) | 2935.87 | 3232.44 | 3231.86 | 3215.33 | 3232.70 | 3886.69 | -24.5% |
| (!CLK * !D * RESETN * !SETN * !QN) | 2669.37 | 2948.57 | 2948.12 | 2933.27 | 2948.59 | 3560.19 | -25.0% |
| (!CLK * !D * RESETN * SETN * !QN) | 3704.07 | 4067.46 | 4067.21 | 4049.38 | 4067.52 | 4778.89 | -22.5% |
| (!CLK * !D * RESETN * SETN * QN) | 3053.56 | 3369.18 | 3368.95 | 3350.41 | 3369.40 | 4091.54 | -25.4% |
| (!CLK * D * !RESETN * !SETN * !QN) | 3275.53 | 3617.64 | 3617.37 | 3600.95 | 3617.69 | 4190.31 | -21.8% |
| (!CLK * D * !RESETN * SETN * QN) | 3702.04 | 4067.41 | 4067.12 | 4047.57 | 4067.72 | 4791.50 | -22.7% |
| (!CLK * D * RESETN * !SETN * !QN) | 3302.03 | 3620.12 | 3619.47 | 3605.61 | 3620.27 | 4073.78 | -18.9% |
| (!CLK * D * RESETN * SETN * !QN) | 3507.87 | 3863.27 | 3863.23 | 3846.24 | 3863.38 | 4432.72 | -20.9% |
| (!CLK * D * RESETN * SETN * QN) | 3568.08 | 3929.85 | 3929.74 | 3908.94 | 3930.06 | 4682.58 | -23.8% |
| (CLK * !D * !RESETN * !SETN * !QN) | 2147.17 | 2391.49 | 2390.65 | 2378.04 | 2391.55 | 2941.55 | -27.0% |
| (CLK * !D * !RESETN * SETN * QN) | 2278.64 | 2482.26 | 2481.87 | 2470.27 | 2482.57 | 3023.93 | -24.6% |
| (CLK * !D * RESETN * !SETN * !QN) | 4025.03 | 4366.20 | 4365.94 | 4351.13 | 4366.26 | 4927.79 | -18.3% |
| (CLK * !D * RESETN * SETN * !QN) | 4156.39 | 4523.41 | 4523.22 | 4506.42 | 4523.40 | 5155.78 | -19.4% |
| (CLK * !D * RESETN * SETN * QN) | 2433.90 | 2663.41 | 2662.84 | 2648.77 | 2663.65 | 3294.65 | -26.1% |
| (CLK * D * !RESETN * !SETN * !QN) | 2304.10 | 2557.48 | 2556.79 | 2543.71 | 2557.53 | 3215.24 | -28.3% |
| (CLK * D * !RESETN * SETN * QN) | 2435.44 | 2648.25 | 2648.09 | 2636.00 | 2648.59 | 3297.67 | -26.1% |
| (CLK * D * RESETN * !SETN * !QN) | 3528.85 | 3823.96 | 3823.05 | 3811.60 | 3824.37 | 4326.64 | -18.4% |
| (CLK * D * RESETN * SETN * !QN) | 3660.20 | 3981.01 | 3980.81 | 3966.55 | 3981.26 | 4554.45 | -19.6% |
| (CLK * D * RESETN * SETN * QN) | 2590.61 | 2829.54 | 2829.48 | 2814.42 | 2829.71 | 3568.40 | -27.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 24.1% over 20 states (limit 25%). DFFASRHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
