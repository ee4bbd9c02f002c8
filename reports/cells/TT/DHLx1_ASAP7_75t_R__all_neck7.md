# DHLx1_ASAP7_75t_R__all_neck7 at TT

Run 20261221-091631-52cf34: `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- M0 = neck7_M0: Le 18.978 nm, NFINe 1.9962, Lon 19.115 nm, Loff 18.997 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9966, Lon 18.887 nm, Loff 18.781 nm
- M2 = neck7_M2: Le 18.735 nm, NFINe 2.9951, Lon 18.853 nm, Loff 18.750 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9981, Lon 19.413 nm, Loff 19.372 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9990, Lon 19.300 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.740 nm, NFINe 0.9972, Lon 18.940 nm, Loff 18.766 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9983, Lon 18.849 nm, Loff 18.742 nm
- M7 = neck7_M7: Le 18.989 nm, NFINe 2.9939, Lon 19.137 nm, Loff 19.010 nm
- M8 = neck7_M8: Le 18.500 nm, NFINe 1.9933, Lon 18.625 nm, Loff 18.525 nm
- M9 = neck7_M9: Le 19.087 nm, NFINe 1.9963, Lon 19.156 nm, Loff 19.101 nm
- M10 = neck7_M10: Le 19.351 nm, NFINe 2.9960, Lon 19.402 nm, Loff 19.362 nm
- M11 = neck7_M11: Le 18.945 nm, NFINe 2.9948, Lon 19.009 nm, Loff 18.958 nm
- M12 = neck7_M12: Le 18.804 nm, NFINe 0.9967, Lon 18.926 nm, Loff 18.829 nm
- M13 = neck7_M13: Le 18.634 nm, NFINe 0.9978, Lon 18.716 nm, Loff 18.651 nm
- M14 = neck7_M14: Le 18.782 nm, NFINe 0.9971, Lon 18.889 nm, Loff 18.803 nm
- M15 = neck7_M15: Le 18.903 nm, NFINe 2.9918, Lon 19.005 nm, Loff 18.924 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.08% (148.6 against 148.5 pW) | (!CLK * !D * !Q) | 19.5 pW at (CLK * !D * !Q) | 8.06 pW | pass |
| arcs | -0.16% (21.75 against 21.78 ps) | D>Q:combinational rise_delay_ps at 5 ps, 0.72 fF | 2.17 ps at CLK>Q:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 4.97 ps | pass |
| egl_on against sliced | leakage -0.98%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.08%, arcs -0.26% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 133.86 | 148.63 | 148.51 | 147.24 | 148.57 | 177.48 | -24.6% |
| (!CLK * !D * Q) | 147.67 | 164.84 | 164.85 | 163.33 | 164.85 | 203.34 | -27.4% |
| (!CLK * D * !Q) | 148.43 | 164.17 | 164.18 | 162.72 | 164.17 | 204.99 | -27.6% |
| (!CLK * D * Q) | 122.54 | 135.29 | 135.31 | 134.03 | 135.31 | 171.10 | -28.4% |
| (CLK * !D * !Q) | 141.83 | 161.38 | 161.28 | 159.81 | 161.41 | 193.38 | -26.7% |
| (CLK * D * Q) | 139.62 | 155.46 | 155.48 | 153.96 | 155.48 | 193.08 | -27.7% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.5% over 6 states (limit 25%). The leakage groups of DHLx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
