# DHLx1_ASAP7_75t_L__all_neck7 at TT

Run 20261221-154716-71c123: `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt`

- M0 = neck7_M0: Le 18.994 nm, NFINe 1.9971, Lon 19.117 nm, Loff 19.005 nm
- M1 = neck7_M1: Le 18.779 nm, NFINe 1.9974, Lon 18.889 nm, Loff 18.788 nm
- M2 = neck7_M2: Le 18.748 nm, NFINe 2.9962, Lon 18.854 nm, Loff 18.757 nm
- M3 = neck7_M3: Le 19.371 nm, NFINe 2.9985, Lon 19.413 nm, Loff 19.375 nm
- M4 = neck7_M4: Le 19.235 nm, NFINe 0.9992, Lon 19.301 nm, Loff 19.241 nm
- M5 = neck7_M5: Le 18.763 nm, NFINe 0.9978, Lon 18.942 nm, Loff 18.778 nm
- M6 = neck7_M6: Le 18.739 nm, NFINe 0.9987, Lon 18.850 nm, Loff 18.749 nm
- M7 = neck7_M7: Le 19.007 nm, NFINe 2.9952, Lon 19.139 nm, Loff 19.018 nm
- M8 = neck7_M8: Le 18.504 nm, NFINe 1.9940, Lon 18.629 nm, Loff 18.526 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 1.9967, Lon 19.159 nm, Loff 19.102 nm
- M10 = neck7_M10: Le 19.352 nm, NFINe 2.9964, Lon 19.403 nm, Loff 19.362 nm
- M11 = neck7_M11: Le 18.947 nm, NFINe 2.9954, Lon 19.012 nm, Loff 18.958 nm
- M12 = neck7_M12: Le 18.807 nm, NFINe 0.9971, Lon 18.930 nm, Loff 18.830 nm
- M13 = neck7_M13: Le 18.637 nm, NFINe 0.9980, Lon 18.719 nm, Loff 18.651 nm
- M14 = neck7_M14: Le 18.785 nm, NFINe 0.9974, Lon 18.892 nm, Loff 18.804 nm
- M15 = neck7_M15: Le 18.906 nm, NFINe 2.9927, Lon 19.009 nm, Loff 18.924 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.03% (1500 against 1500 pW) | (CLK * !D * !Q) | 212 pW at (CLK * !D * !Q) | 75 pW | pass |
| arcs | -0.19% (10.38 against 10.4 ps) | D>Q:combinational fall_slew_ps at 10 ps, 0.72 fF | 1.58 ps at CLK>Q:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 3.87 ps | pass |
| egl_on against sliced | leakage -1.22%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.03%, arcs -0.31% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 1173.74 | 1330.96 | 1331.01 | 1315.90 | 1331.03 | 1676.65 | -30.0% |
| (!CLK * !D * Q) | 1348.13 | 1534.81 | 1534.80 | 1518.28 | 1534.82 | 2004.89 | -32.8% |
| (!CLK * D * !Q) | 1352.12 | 1522.94 | 1522.93 | 1507.12 | 1522.95 | 2009.76 | -32.7% |
| (!CLK * D * Q) | 1084.69 | 1226.44 | 1226.39 | 1212.51 | 1226.53 | 1663.82 | -34.8% |
| (CLK * !D * !Q) | 1287.59 | 1500.13 | 1499.68 | 1481.42 | 1500.09 | 1888.69 | -31.8% |
| (CLK * D * Q) | 1252.53 | 1426.85 | 1426.81 | 1410.29 | 1426.91 | 1879.49 | -33.4% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib: median 32.7% over 6 states (limit 25%). The leakage groups of DHLx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
