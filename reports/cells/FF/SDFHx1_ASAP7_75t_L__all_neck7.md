# SDFHx1_ASAP7_75t_L__all_neck7 at FF

Run 20261221-160334-e5ecde: `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt`

- M0 = neck7_M0: Le 18.977 nm, NFINe 1.9968, Lon 19.119 nm, Loff 18.988 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9972, Lon 18.890 nm, Loff 18.774 nm
- M2 = neck7_M2: Le 18.734 nm, NFINe 2.9959, Lon 18.856 nm, Loff 18.743 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9984, Lon 19.414 nm, Loff 19.369 nm
- M4 = neck7_M4: Le 19.280 nm, NFINe 2.9979, Lon 19.342 nm, Loff 19.285 nm
- M5 = neck7_M5: Le 18.883 nm, NFINe 2.9947, Lon 19.038 nm, Loff 18.895 nm
- M6 = neck7_M6: Le 18.806 nm, NFINe 2.9960, Lon 18.923 nm, Loff 18.815 nm
- M7 = neck7_M7: Le 18.888 nm, NFINe 0.9979, Lon 19.073 nm, Loff 18.903 nm
- M8 = neck7_M8: Le 18.487 nm, NFINe 0.9980, Lon 18.666 nm, Loff 18.500 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9989, Lon 19.187 nm, Loff 19.097 nm
- M10 = neck7_M10: Le 19.280 nm, NFINe 0.9990, Lon 19.367 nm, Loff 19.287 nm
- M11 = neck7_M11: Le 18.837 nm, NFINe 0.9989, Lon 18.932 nm, Loff 18.844 nm
- M12 = neck7_M12: Le 18.783 nm, NFINe 0.9982, Lon 18.944 nm, Loff 18.795 nm
- M13 = neck7_M13: Le 18.621 nm, NFINe 0.9988, Lon 18.729 nm, Loff 18.629 nm
- M14 = neck7_M14: Le 18.764 nm, NFINe 0.9984, Lon 18.904 nm, Loff 18.774 nm
- M15 = neck7_M15: Le 18.886 nm, NFINe 2.9954, Lon 19.020 nm, Loff 18.896 nm
- M16 = neck7_M16: Le 19.224 nm, NFINe 1.9977, Lon 19.285 nm, Loff 19.232 nm
- M17 = neck7_M17: Le 19.188 nm, NFINe 1.9977, Lon 19.249 nm, Loff 19.195 nm
- M18 = neck7_M18: Le 18.833 nm, NFINe 2.9940, Lon 18.935 nm, Loff 18.845 nm
- M19 = neck7_M19: Le 19.047 nm, NFINe 2.9945, Lon 19.142 nm, Loff 19.058 nm
- M20 = neck7_M20: Le 19.229 nm, NFINe 2.9971, Lon 19.279 nm, Loff 19.235 nm
- M21 = neck7_M21: Le 19.390 nm, NFINe 2.9981, Lon 19.423 nm, Loff 19.394 nm
- M22 = neck7_M22: Le 19.431 nm, NFINe 2.9980, Lon 19.465 nm, Loff 19.435 nm
- M23 = neck7_M23: Le 18.702 nm, NFINe 0.9969, Lon 18.862 nm, Loff 18.720 nm
- M24 = neck7_M24: Le 19.291 nm, NFINe 0.9990, Lon 19.342 nm, Loff 19.297 nm
- M25 = neck7_M25: Le 18.449 nm, NFINe 0.9973, Lon 18.585 nm, Loff 18.464 nm
- M26 = neck7_M26: Le 18.918 nm, NFINe 0.9963, Lon 19.110 nm, Loff 18.940 nm
- M27 = neck7_M27: Le 19.225 nm, NFINe 0.9985, Lon 19.302 nm, Loff 19.235 nm
- M28 = neck7_M28: Le 19.171 nm, NFINe 0.9991, Lon 19.217 nm, Loff 19.176 nm
- M29 = neck7_M29: Le 18.911 nm, NFINe 0.9983, Lon 18.998 nm, Loff 18.921 nm
- M30 = neck7_M30: Le 19.426 nm, NFINe 0.9989, Lon 19.484 nm, Loff 19.433 nm
- M31 = neck7_M31: Le 19.394 nm, NFINe 2.9968, Lon 19.450 nm, Loff 19.401 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.13% (887.2 against 888.3 pW) | (CLK * !D * SE * !SI * QN) | 163 pW at (!CLK * !D * !SE * SI * !QN) | 64.5 pW | pass |
| arcs | -0.26% (11.5 against 11.53 ps) | CLK>QN:rising_edge rise_slew_ps at 20 ps, 0.72 fF | 1.16 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 3.27 ps | pass |
| egl_on against sliced | leakage -1.66%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.14%, arcs -0.52% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 1029.08 | 1168.20 | 1168.30 | 1152.78 | 1168.44 | 1604.10 | -35.8% |
| (!CLK * !D * !SE * !SI * QN) | 934.43 | 1071.14 | 1069.93 | 1056.55 | 1071.43 | 1529.92 | -38.9% |
| (!CLK * !D * !SE * SI * !QN) | 1127.65 | 1291.12 | 1290.48 | 1273.05 | 1291.12 | 1795.27 | -37.2% |
| (!CLK * !D * !SE * SI * QN) | 1032.91 | 1194.03 | 1193.74 | 1176.91 | 1194.14 | 1721.10 | -40.0% |
| (!CLK * !D * SE * !SI * !QN) | 1022.20 | 1162.18 | 1161.48 | 1145.53 | 1162.20 | 1568.23 | -34.8% |
| (!CLK * !D * SE * !SI * QN) | 927.43 | 1065.04 | 1065.10 | 1049.14 | 1065.18 | 1494.06 | -37.9% |
| (!CLK * !D * SE * SI * !QN) | 971.53 | 1096.08 | 1096.02 | 1084.11 | 1096.14 | 1391.75 | -30.2% |
| (!CLK * !D * SE * SI * QN) | 1092.66 | 1246.90 | 1246.82 | 1230.73 | 1246.95 | 1665.63 | -34.4% |
| (!CLK * D * !SE * !SI * !QN) | 973.87 | 1102.34 | 1102.26 | 1089.39 | 1102.41 | 1421.18 | -31.5% |
| (!CLK * D * !SE * !SI * QN) | 1095.00 | 1253.18 | 1253.05 | 1236.00 | 1253.23 | 1695.06 | -35.4% |
| (!CLK * D * !SE * SI * !QN) | 973.31 | 1101.22 | 1101.15 | 1088.32 | 1101.30 | 1419.69 | -31.4% |
| (!CLK * D * !SE * SI * QN) | 1094.45 | 1252.04 | 1251.96 | 1234.93 | 1252.10 | 1693.57 | -35.4% |
| (!CLK * D * SE * !SI * !QN) | 1120.45 | 1271.14 | 1270.66 | 1253.68 | 1271.16 | 1759.41 | -36.3% |
| (!CLK * D * SE * !SI * QN) | 1025.79 | 1174.12 | 1173.91 | 1157.50 | 1174.14 | 1685.24 | -39.1% |
| (!CLK * D * SE * SI * !QN) | 973.20 | 1097.70 | 1097.67 | 1085.74 | 1097.77 | 1393.97 | -30.2% |
| (!CLK * D * SE * SI * QN) | 1094.34 | 1248.52 | 1248.50 | 1232.35 | 1248.58 | 1667.85 | -34.4% |
| (CLK * !D * !SE * !SI * !QN) | 823.08 | 927.12 | 927.04 | 917.76 | 927.25 | 1210.82 | -32.0% |
| (CLK * !D * !SE * !SI * QN) | 770.95 | 900.47 | 900.29 | 886.35 | 900.62 | 1261.16 | -38.9% |
| (CLK * !D * !SE * SI * !QN) | 824.83 | 928.73 | 928.54 | 919.28 | 928.84 | 1213.04 | -32.0% |
| (CLK * !D * !SE * SI * QN) | 782.79 | 915.21 | 915.97 | 900.79 | 915.10 | 1283.42 | -39.0% |
| (CLK * !D * SE * !SI * !QN) | 815.99 | 913.56 | 913.36 | 905.06 | 913.61 | 1174.95 | -30.6% |
| (CLK * !D * SE * !SI * QN) | 763.70 | 887.18 | 888.35 | 873.77 | 887.45 | 1225.30 | -37.7% |
| (CLK * !D * SE * SI * !QN) | 720.32 | 807.64 | 807.20 | 799.59 | 807.68 | 1039.36 | -30.7% |
| (CLK * !D * SE * SI * QN) | 857.59 | 1004.54 | 1004.55 | 988.75 | 1004.57 | 1408.56 | -39.1% |
| (CLK * D * !SE * !SI * !QN) | 726.73 | 820.55 | 820.33 | 811.70 | 820.59 | 1074.77 | -32.4% |
| (CLK * D * !SE * !SI * QN) | 864.67 | 1018.20 | 1018.18 | 1001.46 | 1018.22 | 1444.42 | -40.1% |
| (CLK * D * !SE * SI * !QN) | 728.66 | 822.47 | 822.24 | 813.51 | 822.61 | 1077.23 | -32.4% |
| (CLK * D * !SE * SI * QN) | 866.35 | 1019.79 | 1019.79 | 1003.07 | 1019.82 | 1446.65 | -40.1% |
| (CLK * D * SE * !SI * !QN) | 817.74 | 915.23 | 914.89 | 906.59 | 915.16 | 1177.18 | -30.5% |
| (CLK * D * SE * !SI * QN) | 775.76 | 901.06 | 901.06 | 887.47 | 901.08 | 1247.55 | -37.8% |
| (CLK * D * SE * SI * !QN) | 721.82 | 809.13 | 808.99 | 801.31 | 809.31 | 1041.59 | -30.7% |
| (CLK * D * SE * SI * QN) | 859.26 | 1006.16 | 1006.18 | 990.39 | 1006.20 | 1410.79 | -39.1% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib: median 35.4% over 32 states (limit 25%). The leakage groups of SDFHx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
