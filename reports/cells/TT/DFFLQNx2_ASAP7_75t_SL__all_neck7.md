# DFFLQNx2_ASAP7_75t_SL__all_neck7 at TT

Run 20261221-162219-332e2d: `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt`

- M0 = neck7_M0: Le 19.003 nm, NFINe 1.9974, Lon 19.118 nm, Loff 19.014 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9977, Lon 18.890 nm, Loff 18.796 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9966, Lon 18.855 nm, Loff 18.764 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9987, Lon 19.414 nm, Loff 19.378 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9993, Lon 19.301 nm, Loff 19.245 nm
- M5 = neck7_M5: Le 18.777 nm, NFINe 0.9981, Lon 18.944 nm, Loff 18.791 nm
- M6 = neck7_M6: Le 18.747 nm, NFINe 0.9988, Lon 18.851 nm, Loff 18.756 nm
- M7 = neck7_M7: Le 18.922 nm, NFINe 0.9983, Lon 19.073 nm, Loff 18.936 nm
- M8 = neck7_M8: Le 18.519 nm, NFINe 0.9983, Lon 18.666 nm, Loff 18.532 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9991, Lon 19.186 nm, Loff 19.114 nm
- M10 = neck7_M10: Le 19.296 nm, NFINe 0.9992, Lon 19.367 nm, Loff 19.302 nm
- M11 = neck7_M11: Le 18.949 nm, NFINe 2.9976, Lon 19.019 nm, Loff 18.955 nm
- M12 = neck7_M12: Le 18.836 nm, NFINe 2.9962, Lon 18.948 nm, Loff 18.846 nm
- M13 = neck7_M13: Le 18.715 nm, NFINe 1.9964, Lon 18.799 nm, Loff 18.730 nm
- M14 = neck7_M14: Le 18.737 nm, NFINe 1.9953, Lon 18.845 nm, Loff 18.755 nm
- M15 = neck7_M15: Le 18.909 nm, NFINe 2.9934, Lon 19.011 nm, Loff 18.927 nm
- M16 = neck7_M16: Le 19.255 nm, NFINe 2.9970, Lon 19.302 nm, Loff 19.263 nm
- M17 = neck7_M17: Le 19.214 nm, NFINe 0.9990, Lon 19.259 nm, Loff 19.221 nm
- M18 = neck7_M18: Le 18.889 nm, NFINe 0.9982, Lon 18.972 nm, Loff 18.903 nm
- M19 = neck7_M19: Le 19.032 nm, NFINe 0.9981, Lon 19.119 nm, Loff 19.047 nm
- M20 = neck7_M20: Le 19.155 nm, NFINe 0.9989, Lon 19.204 nm, Loff 19.163 nm
- M21 = neck7_M21: Le 19.393 nm, NFINe 0.9994, Lon 19.421 nm, Loff 19.397 nm
- M22 = neck7_M22: Le 19.445 nm, NFINe 0.9994, Lon 19.472 nm, Loff 19.450 nm
- M23 = neck7_M23: Le 18.730 nm, NFINe 0.9972, Lon 18.860 nm, Loff 18.752 nm
- M24 = neck7_M24: Le 19.337 nm, NFINe 2.9979, Lon 19.369 nm, Loff 19.342 nm
- M25 = neck7_M25: Le 18.462 nm, NFINe 2.9926, Lon 18.574 nm, Loff 18.480 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (2.044e+04 against 2.044e+04 pW) | (!CLK * D * !QN) | 3.17e+03 pW at (CLK * !D * !QN) | 1.25e+03 pW | pass |
| arcs | -0.21% (17.86 against 17.9 ps) | CLK>QN:falling_edge rise_slew_ps at 80 ps, 1.44 fF | 1.78 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 3.48 ps | pass |
| egl_on against sliced | leakage -1.07%, arcs -0.06% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.32% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 20676.54 | 23495.21 | 23494.55 | 23283.47 | 23495.26 | 27649.10 | -25.2% |
| (!CLK * !D * QN) | 15131.30 | 17146.34 | 17144.87 | 16962.07 | 17146.89 | 24523.60 | -38.3% |
| (!CLK * D * !QN) | 17903.87 | 20442.44 | 20440.59 | 20246.07 | 20443.59 | 24072.70 | -25.6% |
| (!CLK * D * QN) | 16942.22 | 19082.91 | 19082.63 | 18891.63 | 19083.04 | 27830.90 | -39.1% |
| (CLK * !D * !QN) | 21821.19 | 24992.56 | 24990.95 | 24750.33 | 24992.68 | 31069.00 | -29.8% |
| (CLK * !D * QN) | 17174.89 | 19568.22 | 19566.92 | 19376.67 | 19568.42 | 27767.70 | -38.1% |
| (CLK * D * !QN) | 20246.38 | 23200.22 | 23199.04 | 22979.43 | 23200.86 | 27382.40 | -26.1% |
| (CLK * D * QN) | 20219.62 | 22948.34 | 22947.25 | 22724.86 | 22949.02 | 30913.50 | -34.6% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib: median 32.2% over 8 states (limit 25%). The leakage groups of DFFLQNx2_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
