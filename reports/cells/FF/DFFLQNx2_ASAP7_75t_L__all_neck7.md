# DFFLQNx2_ASAP7_75t_L__all_neck7 at FF

Run 20261221-155831-141bac: `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt`

- M0 = neck7_M0: Le 18.977 nm, NFINe 1.9968, Lon 19.119 nm, Loff 18.988 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9972, Lon 18.890 nm, Loff 18.774 nm
- M2 = neck7_M2: Le 18.734 nm, NFINe 2.9959, Lon 18.856 nm, Loff 18.743 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9984, Lon 19.414 nm, Loff 19.369 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.232 nm
- M5 = neck7_M5: Le 18.739 nm, NFINe 0.9977, Lon 18.945 nm, Loff 18.754 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9986, Lon 18.852 nm, Loff 18.734 nm
- M7 = neck7_M7: Le 18.888 nm, NFINe 0.9979, Lon 19.073 nm, Loff 18.903 nm
- M8 = neck7_M8: Le 18.487 nm, NFINe 0.9980, Lon 18.666 nm, Loff 18.500 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9989, Lon 19.187 nm, Loff 19.097 nm
- M10 = neck7_M10: Le 19.280 nm, NFINe 0.9990, Lon 19.367 nm, Loff 19.287 nm
- M11 = neck7_M11: Le 18.934 nm, NFINe 2.9971, Lon 19.019 nm, Loff 18.941 nm
- M12 = neck7_M12: Le 18.811 nm, NFINe 2.9953, Lon 18.949 nm, Loff 18.822 nm
- M13 = neck7_M13: Le 18.698 nm, NFINe 1.9960, Lon 18.801 nm, Loff 18.710 nm
- M14 = neck7_M14: Le 18.714 nm, NFINe 1.9948, Lon 18.847 nm, Loff 18.729 nm
- M15 = neck7_M15: Le 18.888 nm, NFINe 2.9927, Lon 19.013 nm, Loff 18.902 nm
- M16 = neck7_M16: Le 19.245 nm, NFINe 2.9967, Lon 19.303 nm, Loff 19.252 nm
- M17 = neck7_M17: Le 19.204 nm, NFINe 0.9989, Lon 19.260 nm, Loff 19.211 nm
- M18 = neck7_M18: Le 18.871 nm, NFINe 0.9980, Lon 18.973 nm, Loff 18.883 nm
- M19 = neck7_M19: Le 19.014 nm, NFINe 0.9979, Lon 19.121 nm, Loff 19.026 nm
- M20 = neck7_M20: Le 19.145 nm, NFINe 0.9988, Lon 19.205 nm, Loff 19.152 nm
- M21 = neck7_M21: Le 19.387 nm, NFINe 0.9993, Lon 19.421 nm, Loff 19.391 nm
- M22 = neck7_M22: Le 19.439 nm, NFINe 0.9994, Lon 19.473 nm, Loff 19.443 nm
- M23 = neck7_M23: Le 18.702 nm, NFINe 0.9969, Lon 18.862 nm, Loff 18.720 nm
- M24 = neck7_M24: Le 19.330 nm, NFINe 2.9977, Lon 19.369 nm, Loff 19.335 nm
- M25 = neck7_M25: Le 18.438 nm, NFINe 2.9919, Lon 18.576 nm, Loff 18.454 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.10% (1013 against 1012 pW) | (!CLK * !D * QN) | 192 pW at (CLK * !D * !QN) | 62.4 pW | pass |
| arcs | -0.30% (13.97 against 14.01 ps) | CLK>QN:falling_edge rise_slew_ps at 20 ps, 1.44 fF | 1.65 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 3.17 ps | pass |
| egl_on against sliced | leakage -1.53%, arcs -0.07% | | | | not gated |
| egl_off against sliced | leakage +0.10%, arcs -0.49% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 922.61 | 1084.62 | 1084.48 | 1068.50 | 1084.73 | 1318.71 | -30.0% |
| (!CLK * !D * QN) | 876.35 | 1012.57 | 1011.59 | 996.79 | 1012.64 | 1448.39 | -39.5% |
| (!CLK * D * !QN) | 802.36 | 947.64 | 947.22 | 932.71 | 947.71 | 1151.94 | -30.3% |
| (!CLK * D * QN) | 985.54 | 1131.97 | 1131.96 | 1115.35 | 1131.99 | 1659.90 | -40.6% |
| (CLK * !D * !QN) | 1055.65 | 1248.54 | 1248.12 | 1228.99 | 1248.43 | 1599.40 | -34.0% |
| (CLK * !D * QN) | 982.18 | 1145.49 | 1145.19 | 1128.96 | 1145.64 | 1632.79 | -39.8% |
| (CLK * D * !QN) | 929.79 | 1101.25 | 1101.24 | 1084.43 | 1101.34 | 1339.72 | -30.6% |
| (CLK * D * QN) | 1072.19 | 1249.63 | 1249.61 | 1230.84 | 1249.69 | 1721.21 | -37.7% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib: median 35.9% over 8 states (limit 25%). The leakage groups of DFFLQNx2_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
