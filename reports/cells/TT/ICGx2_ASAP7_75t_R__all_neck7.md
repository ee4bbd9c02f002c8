# ICGx2_ASAP7_75t_R__all_neck7 at TT

Run 20261221-091703-04d8d7: `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- M0 = neck7_M0: Le 18.978 nm, NFINe 1.9962, Lon 19.115 nm, Loff 18.997 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9966, Lon 18.887 nm, Loff 18.781 nm
- M2 = neck7_M2: Le 18.735 nm, NFINe 2.9951, Lon 18.853 nm, Loff 18.750 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9981, Lon 19.413 nm, Loff 19.372 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9990, Lon 19.300 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.740 nm, NFINe 0.9972, Lon 18.940 nm, Loff 18.766 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9983, Lon 18.849 nm, Loff 18.742 nm
- M7 = neck7_M7: Le 18.989 nm, NFINe 2.9939, Lon 19.137 nm, Loff 19.010 nm
- M8 = neck7_M8: Le 18.544 nm, NFINe 2.9939, Lon 18.690 nm, Loff 18.563 nm
- M9 = neck7_M9: Le 19.108 nm, NFINe 2.9966, Lon 19.192 nm, Loff 19.120 nm
- M10 = neck7_M10: Le 19.342 nm, NFINe 2.9973, Lon 19.408 nm, Loff 19.352 nm
- M11 = neck7_M11: Le 18.934 nm, NFINe 2.9966, Lon 19.017 nm, Loff 18.946 nm
- M12 = neck7_M12: Le 18.812 nm, NFINe 2.9945, Lon 18.945 nm, Loff 18.830 nm
- M13 = neck7_M13: Le 18.664 nm, NFINe 2.9954, Lon 18.776 nm, Loff 18.679 nm
- M14 = neck7_M14: Le 18.730 nm, NFINe 1.9942, Lon 18.839 nm, Loff 18.752 nm
- M15 = neck7_M15: Le 18.802 nm, NFINe 1.9938, Lon 18.918 nm, Loff 18.826 nm
- M16 = neck7_M16: Le 19.252 nm, NFINe 2.9963, Lon 19.299 nm, Loff 19.262 nm
- M17 = neck7_M17: Le 19.241 nm, NFINe 2.9964, Lon 19.287 nm, Loff 19.251 nm
- M18 = neck7_M18: Le 18.883 nm, NFINe 0.9978, Lon 18.967 nm, Loff 18.900 nm
- M19 = neck7_M19: Le 19.027 nm, NFINe 0.9977, Lon 19.114 nm, Loff 19.045 nm
- M20 = neck7_M20: Le 19.152 nm, NFINe 0.9987, Lon 19.201 nm, Loff 19.162 nm
- M21 = neck7_M21: Le 19.394 nm, NFINe 2.9979, Lon 19.420 nm, Loff 19.399 nm
- M22 = neck7_M22: Le 19.424 nm, NFINe 1.9984, Lon 19.454 nm, Loff 19.431 nm
- M23 = neck7_M23: Le 18.801 nm, NFINe 1.9937, Lon 18.919 nm, Loff 18.825 nm
- M24 = neck7_M24: Le 19.322 nm, NFINe 1.9982, Lon 19.356 nm, Loff 19.329 nm
- M25 = neck7_M25: Le 18.433 nm, NFINe 1.9937, Lon 18.550 nm, Loff 18.456 nm
- M26 = neck7_M26: Le 19.057 nm, NFINe 2.9905, Lon 19.177 nm, Loff 19.082 nm
- M27 = neck7_M27: Le 19.309 nm, NFINe 2.9960, Lon 19.360 nm, Loff 19.320 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.24% (298.5 against 297.8 pW) | (CLK * ENA * SE * GCLK) | 34.3 pW at (CLK * !ENA * !SE * GCLK) | 17.8 pW | pass |
| arcs | -0.32% (6.076 against 6.095 ps) | CLK>GCLK:combinational fall_slew_ps at 10 ps, 0.72 fF | 0.962 ps at CLK>GCLK:combinational fall_delay_ps at 80 ps, 11.52 fF | 2.51 ps | pass |
| egl_on against sliced | leakage -1.00%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.28%, arcs -0.52% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 258.55 | 281.32 | 281.78 | 278.96 | 281.41 | 348.16 | -25.7% |
| (!CLK * !ENA * SE * !GCLK) | 264.33 | 289.50 | 289.30 | 287.04 | 289.52 | 368.31 | -28.2% |
| (!CLK * ENA * !SE * !GCLK) | 265.58 | 291.29 | 291.20 | 288.83 | 291.21 | 369.86 | -28.2% |
| (!CLK * ENA * SE * !GCLK) | 248.80 | 271.07 | 270.95 | 268.86 | 270.99 | 348.37 | -28.6% |
| (CLK * !ENA * !SE * !GCLK) | 266.88 | 294.00 | 294.05 | 291.59 | 294.02 | 368.34 | -27.5% |
| (CLK * !ENA * !SE * GCLK) | 321.98 | 356.21 | 356.26 | 353.37 | 356.23 | 447.23 | -28.0% |
| (CLK * !ENA * SE * !GCLK) | 269.78 | 298.40 | 298.46 | 296.10 | 298.43 | 360.83 | -25.2% |
| (CLK * !ENA * SE * GCLK) | 285.30 | 317.03 | 316.45 | 314.47 | 316.96 | 379.97 | -24.9% |
| (CLK * ENA * !SE * !GCLK) | 270.99 | 300.20 | 300.29 | 297.87 | 300.21 | 362.39 | -25.2% |
| (CLK * ENA * !SE * GCLK) | 286.49 | 318.66 | 318.69 | 316.16 | 318.90 | 381.52 | -24.9% |
| (CLK * ENA * SE * !GCLK) | 254.24 | 279.98 | 280.11 | 277.94 | 280.01 | 340.89 | -25.4% |
| (CLK * ENA * SE * GCLK) | 269.78 | 298.51 | 297.79 | 296.35 | 298.61 | 360.03 | -25.1% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 25.6% over 12 states (limit 25%). The leakage groups of ICGx2_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
