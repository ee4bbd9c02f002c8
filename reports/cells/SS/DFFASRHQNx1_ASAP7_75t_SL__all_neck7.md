# DFFASRHQNx1_ASAP7_75t_SL__all_neck7 at SS

Run 20261221-164100-ad861b: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt`

- M0 = neck7_M0: Le 19.021 nm, NFINe 1.9976, Lon 19.116 nm, Loff 19.033 nm
- M1 = neck7_M1: Le 18.802 nm, NFINe 1.9979, Lon 18.888 nm, Loff 18.813 nm
- M2 = neck7_M2: Le 18.771 nm, NFINe 2.9969, Lon 18.853 nm, Loff 18.781 nm
- M3 = neck7_M3: Le 19.380 nm, NFINe 2.9988, Lon 19.413 nm, Loff 19.384 nm
- M4 = neck7_M4: Le 19.249 nm, NFINe 0.9994, Lon 19.300 nm, Loff 19.255 nm
- M5 = neck7_M5: Le 18.803 nm, NFINe 0.9983, Lon 18.940 nm, Loff 18.820 nm
- M6 = neck7_M6: Le 18.763 nm, NFINe 0.9989, Lon 18.849 nm, Loff 18.774 nm
- M7 = neck7_M7: Le 19.024 nm, NFINe 1.9974, Lon 19.128 nm, Loff 19.037 nm
- M8 = neck7_M8: Le 18.529 nm, NFINe 1.9972, Lon 18.640 nm, Loff 18.542 nm
- M9 = neck7_M9: Le 19.119 nm, NFINe 0.9992, Lon 19.185 nm, Loff 19.127 nm
- M10 = neck7_M10: Le 19.373 nm, NFINe 1.9988, Lon 19.422 nm, Loff 19.379 nm
- M11 = neck7_M11: Le 18.963 nm, NFINe 1.9988, Lon 19.013 nm, Loff 18.969 nm
- M12 = neck7_M12: Le 18.839 nm, NFINe 1.9977, Lon 18.931 nm, Loff 18.850 nm
- M13 = neck7_M13: Le 18.729 nm, NFINe 1.9981, Lon 18.804 nm, Loff 18.739 nm
- M14 = neck7_M14: Le 18.755 nm, NFINe 1.9976, Lon 18.851 nm, Loff 18.767 nm
- M15 = neck7_M15: Le 18.927 nm, NFINe 2.9966, Lon 19.017 nm, Loff 18.938 nm
- M16 = neck7_M16: Le 19.244 nm, NFINe 1.9981, Lon 19.282 nm, Loff 19.255 nm
- M17 = neck7_M17: Le 19.208 nm, NFINe 1.9980, Lon 19.246 nm, Loff 19.219 nm
- M18 = neck7_M18: Le 18.866 nm, NFINe 2.9950, Lon 18.930 nm, Loff 18.884 nm
- M19 = neck7_M19: Le 19.078 nm, NFINe 2.9954, Lon 19.137 nm, Loff 19.095 nm
- M20 = neck7_M20: Le 19.238 nm, NFINe 1.9985, Lon 19.269 nm, Loff 19.247 nm
- M21 = neck7_M21: Le 19.414 nm, NFINe 1.9989, Lon 19.434 nm, Loff 19.420 nm
- M22 = neck7_M22: Le 19.432 nm, NFINe 1.9988, Lon 19.455 nm, Loff 19.439 nm
- M23 = neck7_M23: Le 18.755 nm, NFINe 0.9974, Lon 18.855 nm, Loff 18.784 nm
- M24 = neck7_M24: Le 19.307 nm, NFINe 0.9992, Lon 19.339 nm, Loff 19.317 nm
- M25 = neck7_M25: Le 18.462 nm, NFINe 1.9953, Lon 18.552 nm, Loff 18.488 nm
- M26 = neck7_M26: Le 19.115 nm, NFINe 1.9956, Lon 19.201 nm, Loff 19.140 nm
- M27 = neck7_M27: Le 19.250 nm, NFINe 0.9988, Lon 19.299 nm, Loff 19.265 nm
- M28 = neck7_M28: Le 19.186 nm, NFINe 0.9993, Lon 19.215 nm, Loff 19.194 nm
- M29 = neck7_M29: Le 18.939 nm, NFINe 0.9986, Lon 18.994 nm, Loff 18.955 nm
- M30 = neck7_M30: Le 19.445 nm, NFINe 0.9991, Lon 19.481 nm, Loff 19.456 nm
- M31 = neck7_M31: Le 19.290 nm, NFINe 0.9989, Lon 19.333 nm, Loff 19.303 nm
- M32 = neck7_M32: Le 18.572 nm, NFINe 2.9945, Lon 18.642 nm, Loff 18.592 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.077e+05 against 1.077e+05 pW) | (CLK * !D * !RESETN * SETN * QN) | 1.46e+04 pW at (CLK * !D * RESETN * SETN * !QN) | 9.43e+03 pW | pass |
| arcs | -0.14% (21.58 against 21.61 ps) | CLK>QN:rising_edge rise_slew_ps at 10 ps, 0.72 fF | 3.43 ps at CLK>QN:rising_edge rise_slew_ps at 10 ps, 11.52 fF | 6.25 ps | pass |
| egl_on against sliced | leakage -0.55%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.23% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 105652.98 | 116966.73 | 116960.83 | 116316.47 | 116968.19 | 149475.00 | -29.3% |
| (!CLK * !D * !RESETN * SETN * QN) | 127438.02 | 139406.48 | 139398.69 | 138729.38 | 139410.70 | 170407.00 | -25.2% |
| (!CLK * !D * RESETN * !SETN * !QN) | 116077.01 | 127290.09 | 127285.14 | 126685.45 | 127291.90 | 156313.00 | -25.7% |
| (!CLK * !D * RESETN * SETN * !QN) | 158463.43 | 173018.21 | 173014.08 | 172298.44 | 173018.74 | 205960.00 | -23.1% |
| (!CLK * !D * RESETN * SETN * QN) | 133619.51 | 146425.31 | 146418.60 | 145678.40 | 146428.80 | 180847.00 | -26.1% |
| (!CLK * D * !RESETN * !SETN * !QN) | 138939.32 | 152521.29 | 152514.03 | 151862.68 | 152524.70 | 178988.00 | -22.4% |
| (!CLK * D * !RESETN * SETN * QN) | 158281.07 | 172881.94 | 172874.89 | 172092.97 | 172887.58 | 206470.00 | -23.3% |
| (!CLK * D * RESETN * !SETN * !QN) | 137211.25 | 149699.11 | 149691.03 | 149123.88 | 149704.42 | 169812.00 | -19.2% |
| (!CLK * D * RESETN * SETN * !QN) | 148085.09 | 162210.98 | 162207.91 | 161535.88 | 162214.22 | 188214.00 | -21.3% |
| (!CLK * D * RESETN * SETN * QN) | 154358.05 | 168944.34 | 168938.49 | 168116.18 | 168950.33 | 204395.00 | -24.5% |
| (CLK * !D * !RESETN * !SETN * !QN) | 95312.59 | 105225.85 | 105216.61 | 104694.63 | 105228.66 | 132075.00 | -27.8% |
| (CLK * !D * !RESETN * SETN * QN) | 99377.27 | 107692.14 | 107681.99 | 107214.61 | 107698.90 | 133475.00 | -25.5% |
| (CLK * !D * RESETN * !SETN * !QN) | 166304.38 | 179653.02 | 179647.08 | 179061.33 | 179656.05 | 203864.00 | -18.4% |
| (CLK * !D * RESETN * SETN * !QN) | 173948.32 | 188578.69 | 188575.75 | 187895.97 | 188579.81 | 216932.00 | -19.8% |
| (CLK * !D * RESETN * SETN * QN) | 107519.13 | 116962.00 | 116954.85 | 116376.94 | 116967.69 | 147246.00 | -27.0% |
| (CLK * D * !RESETN * !SETN * !QN) | 103350.54 | 113661.11 | 113655.20 | 113113.38 | 113662.61 | 145645.00 | -29.0% |
| (CLK * D * !RESETN * SETN * QN) | 107447.54 | 116163.09 | 116156.83 | 115668.75 | 116168.60 | 147110.00 | -27.0% |
| (CLK * D * RESETN * !SETN * !QN) | 146435.85 | 158047.81 | 158038.46 | 157551.18 | 158056.21 | 179922.00 | -18.6% |
| (CLK * D * RESETN * SETN * !QN) | 153916.64 | 166769.92 | 166763.59 | 166185.18 | 166776.60 | 192667.00 | -20.1% |
| (CLK * D * RESETN * SETN * QN) | 115599.14 | 125443.66 | 125440.04 | 124841.60 | 125447.97 | 160899.00 | -28.2% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib: median 24.8% over 20 states (limit 25%). DFFASRHQNx1_ASAP7_75t_SL and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
