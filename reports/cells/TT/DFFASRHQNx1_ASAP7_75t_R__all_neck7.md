# DFFASRHQNx1_ASAP7_75t_R__all_neck7 at TT

Run 20261221-091853-ee934b: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- M0 = neck7_M0: Le 18.978 nm, NFINe 1.9962, Lon 19.115 nm, Loff 18.997 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9966, Lon 18.887 nm, Loff 18.781 nm
- M2 = neck7_M2: Le 18.735 nm, NFINe 2.9951, Lon 18.853 nm, Loff 18.750 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9981, Lon 19.413 nm, Loff 19.372 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9990, Lon 19.300 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.740 nm, NFINe 0.9972, Lon 18.940 nm, Loff 18.766 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9983, Lon 18.849 nm, Loff 18.742 nm
- M7 = neck7_M7: Le 18.976 nm, NFINe 1.9958, Lon 19.128 nm, Loff 18.997 nm
- M8 = neck7_M8: Le 18.481 nm, NFINe 1.9956, Lon 18.639 nm, Loff 18.501 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9987, Lon 19.184 nm, Loff 19.102 nm
- M10 = neck7_M10: Le 19.350 nm, NFINe 1.9981, Lon 19.421 nm, Loff 19.361 nm
- M11 = neck7_M11: Le 18.941 nm, NFINe 1.9980, Lon 19.013 nm, Loff 18.951 nm
- M12 = neck7_M12: Le 18.798 nm, NFINe 1.9964, Lon 18.930 nm, Loff 18.816 nm
- M13 = neck7_M13: Le 18.697 nm, NFINe 1.9971, Lon 18.804 nm, Loff 18.711 nm
- M14 = neck7_M14: Le 18.713 nm, NFINe 1.9962, Lon 18.851 nm, Loff 18.731 nm
- M15 = neck7_M15: Le 18.886 nm, NFINe 2.9946, Lon 19.017 nm, Loff 18.904 nm
- M16 = neck7_M16: Le 19.231 nm, NFINe 1.9974, Lon 19.281 nm, Loff 19.242 nm
- M17 = neck7_M17: Le 19.195 nm, NFINe 1.9974, Lon 19.245 nm, Loff 19.206 nm
- M18 = neck7_M18: Le 18.845 nm, NFINe 2.9933, Lon 18.928 nm, Loff 18.862 nm
- M19 = neck7_M19: Le 19.058 nm, NFINe 2.9938, Lon 19.136 nm, Loff 19.074 nm
- M20 = neck7_M20: Le 19.229 nm, NFINe 1.9979, Lon 19.268 nm, Loff 19.237 nm
- M21 = neck7_M21: Le 19.407 nm, NFINe 1.9986, Lon 19.434 nm, Loff 19.413 nm
- M22 = neck7_M22: Le 19.424 nm, NFINe 1.9984, Lon 19.454 nm, Loff 19.431 nm
- M23 = neck7_M23: Le 18.722 nm, NFINe 0.9965, Lon 18.852 nm, Loff 18.748 nm
- M24 = neck7_M24: Le 19.297 nm, NFINe 0.9989, Lon 19.338 nm, Loff 19.306 nm
- M25 = neck7_M25: Le 18.433 nm, NFINe 1.9937, Lon 18.550 nm, Loff 18.456 nm
- M26 = neck7_M26: Le 19.086 nm, NFINe 1.9940, Lon 19.199 nm, Loff 19.109 nm
- M27 = neck7_M27: Le 19.235 nm, NFINe 0.9983, Lon 19.297 nm, Loff 19.248 nm
- M28 = neck7_M28: Le 19.176 nm, NFINe 0.9990, Lon 19.214 nm, Loff 19.184 nm
- M29 = neck7_M29: Le 18.921 nm, NFINe 0.9981, Lon 18.993 nm, Loff 18.936 nm
- M30 = neck7_M30: Le 19.433 nm, NFINe 0.9987, Lon 19.481 nm, Loff 19.443 nm
- M31 = neck7_M31: Le 19.277 nm, NFINe 0.9986, Lon 19.332 nm, Loff 19.288 nm
- M32 = neck7_M32: Le 18.549 nm, NFINe 2.9926, Lon 18.640 nm, Loff 18.567 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.43% (196.1 against 195.3 pW) | (CLK * !D * !RESETN * SETN * QN) | 29 pW at (!CLK * D * RESETN * SETN * QN) | 13.8 pW | pass |
| arcs | -0.27% (18.02 against 18.07 ps) | RESETN>QN:preset rise_slew_ps at 80 ps, 0.72 fF | 3.45 ps at RESETN>QN:preset rise_delay_ps at 80 ps, 11.52 fF | 6.37 ps | pass |
| egl_on against sliced | leakage -0.93%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.43%, arcs -0.38% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 203.63 | 227.44 | 227.31 | 225.50 | 227.59 | 286.17 | -28.8% |
| (!CLK * !D * !RESETN * SETN * QN) | 216.85 | 240.55 | 240.24 | 238.67 | 240.70 | 295.47 | -26.6% |
| (!CLK * !D * RESETN * !SETN * !QN) | 205.65 | 227.97 | 227.94 | 226.14 | 227.96 | 280.19 | -26.6% |
| (!CLK * !D * RESETN * SETN * !QN) | 242.36 | 270.20 | 270.15 | 268.22 | 270.34 | 329.07 | -26.4% |
| (!CLK * !D * RESETN * SETN * QN) | 227.74 | 253.73 | 253.83 | 251.50 | 253.87 | 316.01 | -27.9% |
| (!CLK * D * !RESETN * !SETN * !QN) | 219.64 | 245.46 | 245.14 | 243.57 | 245.45 | 291.48 | -24.6% |
| (!CLK * D * !RESETN * SETN * QN) | 250.35 | 278.84 | 278.58 | 276.53 | 278.90 | 338.43 | -26.0% |
| (!CLK * D * RESETN * !SETN * !QN) | 203.65 | 225.62 | 225.22 | 224.22 | 225.89 | 259.20 | -21.4% |
| (!CLK * D * RESETN * SETN * !QN) | 222.37 | 248.78 | 248.83 | 246.88 | 248.82 | 294.78 | -24.6% |
| (!CLK * D * RESETN * SETN * QN) | 247.17 | 276.14 | 276.17 | 273.61 | 276.17 | 340.00 | -27.3% |
| (CLK * !D * !RESETN * !SETN * !QN) | 179.61 | 199.90 | 199.18 | 198.33 | 199.87 | 246.52 | -27.1% |
| (CLK * !D * !RESETN * SETN * QN) | 179.85 | 196.14 | 195.30 | 194.69 | 196.10 | 239.99 | -25.1% |
| (CLK * !D * RESETN * !SETN * !QN) | 229.00 | 252.90 | 252.57 | 251.53 | 252.93 | 292.46 | -21.7% |
| (CLK * !D * RESETN * SETN * !QN) | 241.16 | 268.12 | 268.01 | 266.21 | 268.10 | 315.20 | -23.5% |
| (CLK * !D * RESETN * SETN * QN) | 193.91 | 213.26 | 212.80 | 211.52 | 213.30 | 266.95 | -27.4% |
| (CLK * D * !RESETN * !SETN * !QN) | 194.05 | 215.52 | 215.32 | 213.74 | 215.50 | 274.03 | -29.2% |
| (CLK * D * !RESETN * SETN * QN) | 194.33 | 211.68 | 210.84 | 210.20 | 211.75 | 267.51 | -27.4% |
| (CLK * D * RESETN * !SETN * !QN) | 203.74 | 224.30 | 223.63 | 223.02 | 224.38 | 260.22 | -21.7% |
| (CLK * D * RESETN * SETN * !QN) | 215.95 | 239.46 | 239.34 | 237.92 | 239.44 | 282.96 | -23.7% |
| (CLK * D * RESETN * SETN * QN) | 208.38 | 228.85 | 228.87 | 226.98 | 228.87 | 294.46 | -29.2% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 26.5% over 20 states (limit 25%). The leakage groups of DFFASRHQNx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
