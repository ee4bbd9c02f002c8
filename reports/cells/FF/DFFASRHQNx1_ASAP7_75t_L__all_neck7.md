# DFFASRHQNx1_ASAP7_75t_L__all_neck7 at FF

Run 20261221-160030-86e8fd: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt`

- M0 = neck7_M0: Le 18.977 nm, NFINe 1.9968, Lon 19.119 nm, Loff 18.988 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9972, Lon 18.890 nm, Loff 18.774 nm
- M2 = neck7_M2: Le 18.734 nm, NFINe 2.9959, Lon 18.856 nm, Loff 18.743 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9984, Lon 19.414 nm, Loff 19.369 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.232 nm
- M5 = neck7_M5: Le 18.739 nm, NFINe 0.9977, Lon 18.945 nm, Loff 18.754 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9986, Lon 18.852 nm, Loff 18.734 nm
- M7 = neck7_M7: Le 18.975 nm, NFINe 1.9965, Lon 19.131 nm, Loff 18.988 nm
- M8 = neck7_M8: Le 18.480 nm, NFINe 1.9963, Lon 18.644 nm, Loff 18.492 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9989, Lon 19.187 nm, Loff 19.097 nm
- M10 = neck7_M10: Le 19.351 nm, NFINe 1.9984, Lon 19.423 nm, Loff 19.357 nm
- M11 = neck7_M11: Le 18.941 nm, NFINe 1.9984, Lon 19.014 nm, Loff 18.947 nm
- M12 = neck7_M12: Le 18.798 nm, NFINe 1.9969, Lon 18.934 nm, Loff 18.808 nm
- M13 = neck7_M13: Le 18.697 nm, NFINe 1.9975, Lon 18.807 nm, Loff 18.705 nm
- M14 = neck7_M14: Le 18.712 nm, NFINe 1.9968, Lon 18.854 nm, Loff 18.723 nm
- M15 = neck7_M15: Le 18.886 nm, NFINe 2.9954, Lon 19.020 nm, Loff 18.896 nm
- M16 = neck7_M16: Le 19.224 nm, NFINe 1.9977, Lon 19.285 nm, Loff 19.232 nm
- M17 = neck7_M17: Le 19.188 nm, NFINe 1.9977, Lon 19.249 nm, Loff 19.195 nm
- M18 = neck7_M18: Le 18.833 nm, NFINe 2.9940, Lon 18.935 nm, Loff 18.845 nm
- M19 = neck7_M19: Le 19.047 nm, NFINe 2.9945, Lon 19.142 nm, Loff 19.058 nm
- M20 = neck7_M20: Le 19.223 nm, NFINe 1.9982, Lon 19.271 nm, Loff 19.229 nm
- M21 = neck7_M21: Le 19.403 nm, NFINe 1.9987, Lon 19.436 nm, Loff 19.407 nm
- M22 = neck7_M22: Le 19.420 nm, NFINe 1.9986, Lon 19.457 nm, Loff 19.425 nm
- M23 = neck7_M23: Le 18.702 nm, NFINe 0.9969, Lon 18.862 nm, Loff 18.720 nm
- M24 = neck7_M24: Le 19.291 nm, NFINe 0.9990, Lon 19.342 nm, Loff 19.297 nm
- M25 = neck7_M25: Le 18.416 nm, NFINe 1.9944, Lon 18.559 nm, Loff 18.432 nm
- M26 = neck7_M26: Le 19.068 nm, NFINe 1.9946, Lon 19.208 nm, Loff 19.085 nm
- M27 = neck7_M27: Le 19.225 nm, NFINe 0.9985, Lon 19.302 nm, Loff 19.235 nm
- M28 = neck7_M28: Le 19.171 nm, NFINe 0.9991, Lon 19.217 nm, Loff 19.176 nm
- M29 = neck7_M29: Le 18.911 nm, NFINe 0.9983, Lon 18.998 nm, Loff 18.921 nm
- M30 = neck7_M30: Le 19.426 nm, NFINe 0.9989, Lon 19.484 nm, Loff 19.433 nm
- M31 = neck7_M31: Le 19.269 nm, NFINe 0.9987, Lon 19.336 nm, Loff 19.277 nm
- M32 = neck7_M32: Le 18.536 nm, NFINe 2.9934, Lon 18.648 nm, Loff 18.549 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.20% (969 against 967.1 pW) | (CLK * !D * !RESETN * !SETN * !QN) | 196 pW at (!CLK * D * RESETN * SETN * QN) | 67.2 pW | pass |
| arcs | -0.30% (11.9 against 11.94 ps) | CLK>QN:rising_edge rise_slew_ps at 20 ps, 0.72 fF | 1.74 ps at RESETN>QN:preset rise_delay_ps at 80 ps, 11.52 fF | 3.6 ps | pass |
| egl_on against sliced | leakage -1.59%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.19%, arcs -0.49% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 979.35 | 1150.26 | 1149.67 | 1132.18 | 1150.56 | 1591.01 | -38.4% |
| (!CLK * !D * !RESETN * SETN * QN) | 994.53 | 1156.00 | 1155.23 | 1138.63 | 1156.08 | 1547.41 | -35.7% |
| (!CLK * !D * RESETN * !SETN * !QN) | 941.04 | 1092.67 | 1092.46 | 1077.07 | 1092.89 | 1469.72 | -36.0% |
| (!CLK * !D * RESETN * SETN * !QN) | 1120.01 | 1303.77 | 1303.67 | 1286.35 | 1303.72 | 1710.30 | -34.5% |
| (!CLK * !D * RESETN * SETN * QN) | 1074.99 | 1255.64 | 1255.33 | 1235.87 | 1255.84 | 1702.04 | -36.8% |
| (!CLK * D * !RESETN * !SETN * !QN) | 973.54 | 1140.36 | 1140.18 | 1124.59 | 1140.46 | 1458.58 | -33.3% |
| (!CLK * D * !RESETN * SETN * QN) | 1139.13 | 1327.38 | 1326.94 | 1307.65 | 1327.52 | 1740.61 | -34.6% |
| (!CLK * D * RESETN * !SETN * !QN) | 834.14 | 966.31 | 965.54 | 954.03 | 966.41 | 1175.00 | -29.0% |
| (!CLK * D * RESETN * SETN * !QN) | 976.63 | 1146.08 | 1146.06 | 1130.06 | 1146.16 | 1450.72 | -32.7% |
| (!CLK * D * RESETN * SETN * QN) | 1147.57 | 1343.53 | 1343.45 | 1322.08 | 1343.61 | 1790.50 | -35.9% |
| (CLK * !D * !RESETN * !SETN * !QN) | 828.89 | 969.04 | 967.11 | 955.02 | 968.91 | 1312.57 | -36.9% |
| (CLK * !D * !RESETN * SETN * QN) | 782.36 | 892.49 | 891.43 | 880.83 | 892.67 | 1202.23 | -34.9% |
| (CLK * !D * RESETN * !SETN * !QN) | 967.94 | 1113.00 | 1112.54 | 1100.40 | 1112.90 | 1357.10 | -28.7% |
| (CLK * !D * RESETN * SETN * !QN) | 1056.23 | 1226.51 | 1226.36 | 1210.85 | 1226.57 | 1525.42 | -30.8% |
| (CLK * !D * RESETN * SETN * QN) | 890.12 | 1026.75 | 1026.65 | 1011.20 | 1026.89 | 1410.59 | -36.9% |
| (CLK * D * !RESETN * !SETN * !QN) | 938.09 | 1088.30 | 1087.78 | 1073.48 | 1088.44 | 1524.08 | -38.4% |
| (CLK * D * !RESETN * SETN * QN) | 891.60 | 1011.71 | 1011.25 | 999.47 | 1011.90 | 1413.74 | -36.9% |
| (CLK * D * RESETN * !SETN * !QN) | 847.58 | 970.60 | 969.81 | 960.24 | 970.64 | 1190.33 | -28.8% |
| (CLK * D * RESETN * SETN * !QN) | 935.96 | 1084.11 | 1083.51 | 1070.75 | 1084.22 | 1358.63 | -31.1% |
| (CLK * D * RESETN * SETN * QN) | 999.22 | 1146.06 | 1146.03 | 1129.85 | 1146.12 | 1622.10 | -38.4% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib: median 35.3% over 20 states (limit 25%). The leakage groups of DFFASRHQNx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
