# DFFLQNx2_ASAP7_75t_R__all_neck7 at SS

Run 20261221-090019-def0a6: `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- M0 = neck7_M0: Le 19.004 nm, NFINe 1.9963, Lon 19.111 nm, Loff 19.020 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9967, Lon 18.883 nm, Loff 18.801 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9952, Lon 18.849 nm, Loff 18.770 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9981, Lon 19.411 nm, Loff 19.380 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9990, Lon 19.298 nm, Loff 19.249 nm
- M5 = neck7_M5: Le 18.778 nm, NFINe 0.9973, Lon 18.934 nm, Loff 18.800 nm
- M6 = neck7_M6: Le 18.748 nm, NFINe 0.9983, Lon 18.845 nm, Loff 18.762 nm
- M7 = neck7_M7: Le 18.923 nm, NFINe 0.9976, Lon 19.064 nm, Loff 18.944 nm
- M8 = neck7_M8: Le 18.520 nm, NFINe 0.9976, Lon 18.657 nm, Loff 18.540 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9987, Lon 19.181 nm, Loff 19.118 nm
- M10 = neck7_M10: Le 19.296 nm, NFINe 0.9989, Lon 19.363 nm, Loff 19.306 nm
- M11 = neck7_M11: Le 18.950 nm, NFINe 2.9967, Lon 19.014 nm, Loff 18.959 nm
- M12 = neck7_M12: Le 18.837 nm, NFINe 2.9946, Lon 18.941 nm, Loff 18.852 nm
- M13 = neck7_M13: Le 18.724 nm, NFINe 1.9959, Lon 18.791 nm, Loff 18.746 nm
- M14 = neck7_M14: Le 18.749 nm, NFINe 1.9947, Lon 18.835 nm, Loff 18.777 nm
- M15 = neck7_M15: Le 18.920 nm, NFINe 2.9925, Lon 19.002 nm, Loff 18.947 nm
- M16 = neck7_M16: Le 19.260 nm, NFINe 2.9966, Lon 19.297 nm, Loff 19.272 nm
- M17 = neck7_M17: Le 19.218 nm, NFINe 0.9989, Lon 19.255 nm, Loff 19.230 nm
- M18 = neck7_M18: Le 18.898 nm, NFINe 0.9980, Lon 18.964 nm, Loff 18.919 nm
- M19 = neck7_M19: Le 19.042 nm, NFINe 0.9979, Lon 19.111 nm, Loff 19.065 nm
- M20 = neck7_M20: Le 19.160 nm, NFINe 0.9988, Lon 19.199 nm, Loff 19.173 nm
- M21 = neck7_M21: Le 19.395 nm, NFINe 0.9993, Lon 19.418 nm, Loff 19.403 nm
- M22 = neck7_M22: Le 19.448 nm, NFINe 0.9993, Lon 19.470 nm, Loff 19.455 nm
- M23 = neck7_M23: Le 18.745 nm, NFINe 0.9968, Lon 18.848 nm, Loff 18.778 nm
- M24 = neck7_M24: Le 19.340 nm, NFINe 2.9976, Lon 19.366 nm, Loff 19.349 nm
- M25 = neck7_M25: Le 18.474 nm, NFINe 2.9916, Lon 18.564 nm, Loff 18.503 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.03% (2122 against 2121 pW) | (!CLK * !D * QN) | 389 pW at (CLK * !D * !QN) | 200 pW | pass |
| arcs | -0.14% (34.04 against 34.09 ps) | CLK>QN:falling_edge fall_slew_ps at 40 ps, 0.72 fF | 4.54 ps at CLK>QN:falling_edge fall_delay_ps at 80 ps, 11.52 fF | 8.5 ps | pass |
| egl_on against sliced | leakage -0.65%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.03%, arcs -0.24% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 3794.69 | 4169.07 | 4168.89 | 4150.54 | 4169.12 | 4668.85 | -18.7% |
| (!CLK * !D * QN) | 1915.24 | 2121.65 | 2121.01 | 2107.24 | 2121.66 | 2769.63 | -30.8% |
| (!CLK * D * !QN) | 3298.50 | 3638.24 | 3637.98 | 3621.05 | 3638.51 | 4067.61 | -18.9% |
| (!CLK * D * QN) | 2072.08 | 2287.74 | 2287.73 | 2272.89 | 2287.77 | 3043.43 | -31.9% |
| (CLK * !D * !QN) | 3614.63 | 4003.78 | 4003.70 | 3983.54 | 4003.78 | 4628.90 | -21.9% |
| (CLK * !D * QN) | 2174.53 | 2415.44 | 2415.30 | 2400.68 | 2415.46 | 3135.80 | -30.7% |
| (CLK * D * !QN) | 3671.04 | 4059.15 | 4059.09 | 4039.95 | 4059.29 | 4542.86 | -19.2% |
| (CLK * D * QN) | 2942.35 | 3245.01 | 3244.95 | 3227.07 | 3245.14 | 3987.98 | -26.2% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 24.1% over 8 states (limit 25%). DFFLQNx2_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
