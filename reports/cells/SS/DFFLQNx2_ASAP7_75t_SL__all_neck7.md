# DFFLQNx2_ASAP7_75t_SL__all_neck7 at SS

Run 20261221-163911-b9a757: `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt`

- M0 = neck7_M0: Le 19.021 nm, NFINe 1.9976, Lon 19.116 nm, Loff 19.033 nm
- M1 = neck7_M1: Le 18.802 nm, NFINe 1.9979, Lon 18.888 nm, Loff 18.813 nm
- M2 = neck7_M2: Le 18.771 nm, NFINe 2.9969, Lon 18.853 nm, Loff 18.781 nm
- M3 = neck7_M3: Le 19.380 nm, NFINe 2.9988, Lon 19.413 nm, Loff 19.384 nm
- M4 = neck7_M4: Le 19.249 nm, NFINe 0.9994, Lon 19.300 nm, Loff 19.255 nm
- M5 = neck7_M5: Le 18.803 nm, NFINe 0.9983, Lon 18.940 nm, Loff 18.820 nm
- M6 = neck7_M6: Le 18.763 nm, NFINe 0.9989, Lon 18.849 nm, Loff 18.774 nm
- M7 = neck7_M7: Le 18.946 nm, NFINe 0.9985, Lon 19.070 nm, Loff 18.961 nm
- M8 = neck7_M8: Le 18.542 nm, NFINe 0.9985, Lon 18.663 nm, Loff 18.556 nm
- M9 = neck7_M9: Le 19.119 nm, NFINe 0.9992, Lon 19.185 nm, Loff 19.127 nm
- M10 = neck7_M10: Le 19.307 nm, NFINe 0.9993, Lon 19.365 nm, Loff 19.314 nm
- M11 = neck7_M11: Le 18.960 nm, NFINe 2.9978, Lon 19.017 nm, Loff 18.967 nm
- M12 = neck7_M12: Le 18.853 nm, NFINe 2.9965, Lon 18.946 nm, Loff 18.864 nm
- M13 = neck7_M13: Le 18.731 nm, NFINe 1.9966, Lon 18.796 nm, Loff 18.750 nm
- M14 = neck7_M14: Le 18.757 nm, NFINe 1.9957, Lon 18.841 nm, Loff 18.781 nm
- M15 = neck7_M15: Le 18.929 nm, NFINe 2.9939, Lon 19.008 nm, Loff 18.952 nm
- M16 = neck7_M16: Le 19.264 nm, NFINe 2.9972, Lon 19.300 nm, Loff 19.274 nm
- M17 = neck7_M17: Le 19.222 nm, NFINe 0.9991, Lon 19.257 nm, Loff 19.232 nm
- M18 = neck7_M18: Le 18.904 nm, NFINe 0.9983, Lon 18.969 nm, Loff 18.923 nm
- M19 = neck7_M19: Le 19.049 nm, NFINe 0.9983, Lon 19.116 nm, Loff 19.068 nm
- M20 = neck7_M20: Le 19.164 nm, NFINe 0.9990, Lon 19.202 nm, Loff 19.175 nm
- M21 = neck7_M21: Le 19.398 nm, NFINe 0.9994, Lon 19.420 nm, Loff 19.404 nm
- M22 = neck7_M22: Le 19.450 nm, NFINe 0.9995, Lon 19.471 nm, Loff 19.456 nm
- M23 = neck7_M23: Le 18.755 nm, NFINe 0.9974, Lon 18.855 nm, Loff 18.784 nm
- M24 = neck7_M24: Le 19.343 nm, NFINe 2.9981, Lon 19.367 nm, Loff 19.350 nm
- M25 = neck7_M25: Le 18.483 nm, NFINe 2.9932, Lon 18.570 nm, Loff 18.508 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.00% (9.668e+04 against 9.667e+04 pW) | (!CLK * !D * QN) | 1.56e+04 pW at (CLK * !D * !QN) | 8.51e+03 pW | pass |
| arcs | -0.16% (22.06 against 22.1 ps) | CLK>QN:falling_edge rise_slew_ps at 40 ps, 0.72 fF | 2.57 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 4.7 ps | pass |
| egl_on against sliced | leakage -0.59%, arcs -0.06% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.25% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 157474.64 | 172150.95 | 172149.06 | 171419.50 | 172151.41 | 194154.00 | -18.9% |
| (!CLK * !D * QN) | 88125.91 | 96678.23 | 96673.61 | 96108.01 | 96679.59 | 128698.00 | -31.5% |
| (!CLK * D * !QN) | 137534.23 | 150890.14 | 150883.77 | 150206.83 | 150897.27 | 170087.00 | -19.1% |
| (!CLK * D * QN) | 96245.93 | 105206.98 | 105205.81 | 104619.27 | 105207.11 | 142430.00 | -32.4% |
| (CLK * !D * !QN) | 154643.36 | 170256.02 | 170251.77 | 169448.36 | 170256.47 | 199533.00 | -22.5% |
| (CLK * !D * QN) | 99653.84 | 109637.92 | 109634.39 | 109054.81 | 109638.64 | 144999.00 | -31.3% |
| (CLK * D * !QN) | 152860.75 | 168097.79 | 168093.70 | 167337.45 | 168101.55 | 189686.00 | -19.4% |
| (CLK * D * QN) | 129827.61 | 142135.82 | 142132.20 | 141426.93 | 142139.40 | 177824.00 | -27.0% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib: median 24.7% over 8 states (limit 25%). DFFLQNx2_ASAP7_75t_SL and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
