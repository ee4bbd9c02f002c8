# DHLx1_ASAP7_75t_L__all_neck7 at FF

Run 20261221-155900-414df7: `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt`

- M0 = neck7_M0: Le 18.977 nm, NFINe 1.9968, Lon 19.119 nm, Loff 18.988 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9972, Lon 18.890 nm, Loff 18.774 nm
- M2 = neck7_M2: Le 18.734 nm, NFINe 2.9959, Lon 18.856 nm, Loff 18.743 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9984, Lon 19.414 nm, Loff 19.369 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.232 nm
- M5 = neck7_M5: Le 18.739 nm, NFINe 0.9977, Lon 18.945 nm, Loff 18.754 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9986, Lon 18.852 nm, Loff 18.734 nm
- M7 = neck7_M7: Le 18.989 nm, NFINe 2.9949, Lon 19.141 nm, Loff 19.001 nm
- M8 = neck7_M8: Le 18.482 nm, NFINe 1.9940, Lon 18.635 nm, Loff 18.499 nm
- M9 = neck7_M9: Le 19.077 nm, NFINe 1.9967, Lon 19.162 nm, Loff 19.087 nm
- M10 = neck7_M10: Le 19.343 nm, NFINe 2.9964, Lon 19.406 nm, Loff 19.351 nm
- M11 = neck7_M11: Le 18.935 nm, NFINe 2.9954, Lon 19.014 nm, Loff 18.945 nm
- M12 = neck7_M12: Le 18.785 nm, NFINe 0.9971, Lon 18.936 nm, Loff 18.803 nm
- M13 = neck7_M13: Le 18.623 nm, NFINe 0.9980, Lon 18.723 nm, Loff 18.634 nm
- M14 = neck7_M14: Le 18.766 nm, NFINe 0.9974, Lon 18.897 nm, Loff 18.781 nm
- M15 = neck7_M15: Le 18.888 nm, NFINe 2.9927, Lon 19.013 nm, Loff 18.902 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.05% (789.8 against 789.4 pW) | (CLK * !D * !Q) | 129 pW at (CLK * !D * !Q) | 39.5 pW | pass |
| arcs | -0.24% (16.02 against 16.06 ps) | D>Q:combinational rise_delay_ps at 40 ps, 0.72 fF | 1 ps at CLK>Q:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 2.79 ps | pass |
| egl_on against sliced | leakage -1.78%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.05%, arcs -0.33% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 592.03 | 685.91 | 685.95 | 674.51 | 685.91 | 885.02 | -33.1% |
| (!CLK * !D * Q) | 697.96 | 812.72 | 812.72 | 799.93 | 812.74 | 1092.29 | -36.1% |
| (!CLK * D * !Q) | 701.30 | 805.24 | 805.26 | 793.15 | 805.25 | 1096.56 | -36.0% |
| (!CLK * D * Q) | 577.66 | 665.85 | 665.83 | 655.07 | 665.90 | 925.49 | -37.6% |
| (CLK * !D * !Q) | 659.97 | 789.76 | 789.39 | 775.33 | 789.76 | 1017.31 | -35.1% |
| (CLK * D * Q) | 655.11 | 763.31 | 763.29 | 750.54 | 763.35 | 1031.33 | -36.5% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib: median 36.1% over 6 states (limit 25%). The leakage groups of DHLx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
