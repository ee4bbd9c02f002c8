# DFFHQNx1_ASAP7_75t_R__all_neck7 at SS

Run 20261221-085950-003d68: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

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
- M12 = neck7_M12: Le 18.832 nm, NFINe 1.9949, Lon 18.915 nm, Loff 18.859 nm
- M13 = neck7_M13: Le 18.724 nm, NFINe 1.9959, Lon 18.791 nm, Loff 18.746 nm
- M14 = neck7_M14: Le 18.860 nm, NFINe 2.9934, Lon 18.931 nm, Loff 18.883 nm
- M15 = neck7_M15: Le 18.920 nm, NFINe 2.9925, Lon 19.002 nm, Loff 18.947 nm
- M16 = neck7_M16: Le 19.161 nm, NFINe 0.9983, Lon 19.215 nm, Loff 19.179 nm
- M17 = neck7_M17: Le 19.218 nm, NFINe 0.9989, Lon 19.255 nm, Loff 19.230 nm
- M18 = neck7_M18: Le 18.898 nm, NFINe 0.9980, Lon 18.964 nm, Loff 18.919 nm
- M19 = neck7_M19: Le 19.042 nm, NFINe 0.9979, Lon 19.111 nm, Loff 19.065 nm
- M20 = neck7_M20: Le 19.160 nm, NFINe 0.9988, Lon 19.199 nm, Loff 19.173 nm
- M21 = neck7_M21: Le 19.395 nm, NFINe 0.9993, Lon 19.418 nm, Loff 19.403 nm
- M22 = neck7_M22: Le 19.448 nm, NFINe 0.9993, Lon 19.470 nm, Loff 19.455 nm
- M23 = neck7_M23: Le 18.819 nm, NFINe 2.9914, Lon 18.912 nm, Loff 18.850 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1823 against 1822 pW) | (CLK * !D * QN) | 297 pW at (CLK * !D * !QN) | 164 pW | pass |
| arcs | -0.13% (72.43 against 72.53 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 4.92 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 8.7 ps | pass |
| egl_on against sliced | leakage -0.59%, arcs -0.02% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.28% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 2807.46 | 3102.77 | 3102.62 | 3085.09 | 3102.80 | 3667.10 | -23.4% |
| (!CLK * !D * QN) | 1906.12 | 2110.98 | 2110.79 | 2099.25 | 2111.07 | 2682.47 | -28.9% |
| (!CLK * D * !QN) | 2864.29 | 3156.05 | 3156.00 | 3140.30 | 3156.17 | 3581.62 | -20.0% |
| (!CLK * D * QN) | 2673.90 | 2943.70 | 2943.65 | 2928.69 | 2943.80 | 3534.48 | -24.3% |
| (CLK * !D * !QN) | 2987.88 | 3285.56 | 3285.33 | 3268.49 | 3285.51 | 3707.58 | -19.4% |
| (CLK * !D * QN) | 1646.89 | 1822.55 | 1822.34 | 1811.54 | 1822.60 | 2316.26 | -28.9% |
| (CLK * D * !QN) | 2491.74 | 2733.10 | 2732.94 | 2719.55 | 2733.37 | 3106.35 | -19.8% |
| (CLK * D * QN) | 1803.70 | 1988.64 | 1988.62 | 1977.22 | 1988.67 | 2590.06 | -30.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 23.9% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
