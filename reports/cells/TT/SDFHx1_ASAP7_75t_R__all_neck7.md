# SDFHx1_ASAP7_75t_R__all_neck7 at TT

Run 20261221-092338-1939e8: `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- M0 = neck7_M0: Le 18.978 nm, NFINe 1.9962, Lon 19.115 nm, Loff 18.997 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9966, Lon 18.887 nm, Loff 18.781 nm
- M2 = neck7_M2: Le 18.735 nm, NFINe 2.9951, Lon 18.853 nm, Loff 18.750 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9981, Lon 19.413 nm, Loff 19.372 nm
- M4 = neck7_M4: Le 19.280 nm, NFINe 2.9975, Lon 19.340 nm, Loff 19.289 nm
- M5 = neck7_M5: Le 18.883 nm, NFINe 2.9938, Lon 19.034 nm, Loff 18.904 nm
- M6 = neck7_M6: Le 18.807 nm, NFINe 2.9953, Lon 18.921 nm, Loff 18.822 nm
- M7 = neck7_M7: Le 18.889 nm, NFINe 0.9975, Lon 19.069 nm, Loff 18.914 nm
- M8 = neck7_M8: Le 18.488 nm, NFINe 0.9976, Lon 18.662 nm, Loff 18.510 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9987, Lon 19.184 nm, Loff 19.102 nm
- M10 = neck7_M10: Le 19.280 nm, NFINe 0.9988, Lon 19.365 nm, Loff 19.292 nm
- M11 = neck7_M11: Le 18.837 nm, NFINe 0.9987, Lon 18.930 nm, Loff 18.850 nm
- M12 = neck7_M12: Le 18.784 nm, NFINe 0.9978, Lon 18.940 nm, Loff 18.805 nm
- M13 = neck7_M13: Le 18.622 nm, NFINe 0.9986, Lon 18.726 nm, Loff 18.635 nm
- M14 = neck7_M14: Le 18.764 nm, NFINe 0.9981, Lon 18.901 nm, Loff 18.782 nm
- M15 = neck7_M15: Le 18.886 nm, NFINe 2.9946, Lon 19.017 nm, Loff 18.904 nm
- M16 = neck7_M16: Le 19.231 nm, NFINe 1.9974, Lon 19.281 nm, Loff 19.242 nm
- M17 = neck7_M17: Le 19.195 nm, NFINe 1.9974, Lon 19.245 nm, Loff 19.206 nm
- M18 = neck7_M18: Le 18.845 nm, NFINe 2.9933, Lon 18.928 nm, Loff 18.862 nm
- M19 = neck7_M19: Le 19.058 nm, NFINe 2.9938, Lon 19.136 nm, Loff 19.074 nm
- M20 = neck7_M20: Le 19.234 nm, NFINe 2.9967, Lon 19.276 nm, Loff 19.243 nm
- M21 = neck7_M21: Le 19.394 nm, NFINe 2.9979, Lon 19.420 nm, Loff 19.399 nm
- M22 = neck7_M22: Le 19.435 nm, NFINe 2.9978, Lon 19.463 nm, Loff 19.441 nm
- M23 = neck7_M23: Le 18.722 nm, NFINe 0.9965, Lon 18.852 nm, Loff 18.748 nm
- M24 = neck7_M24: Le 19.297 nm, NFINe 0.9989, Lon 19.338 nm, Loff 19.306 nm
- M25 = neck7_M25: Le 18.465 nm, NFINe 0.9970, Lon 18.577 nm, Loff 18.487 nm
- M26 = neck7_M26: Le 18.942 nm, NFINe 0.9959, Lon 19.098 nm, Loff 18.974 nm
- M27 = neck7_M27: Le 19.235 nm, NFINe 0.9983, Lon 19.297 nm, Loff 19.248 nm
- M28 = neck7_M28: Le 19.176 nm, NFINe 0.9990, Lon 19.214 nm, Loff 19.184 nm
- M29 = neck7_M29: Le 18.921 nm, NFINe 0.9981, Lon 18.993 nm, Loff 18.936 nm
- M30 = neck7_M30: Le 19.433 nm, NFINe 0.9987, Lon 19.481 nm, Loff 19.443 nm
- M31 = neck7_M31: Le 19.401 nm, NFINe 2.9964, Lon 19.446 nm, Loff 19.410 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.58% (183.2 against 182.1 pW) | (CLK * D * SE * !SI * QN) | 23.5 pW at (!CLK * D * !SE * !SI * QN) | 13 pW | pass |
| arcs | -0.18% (19.65 against 19.69 ps) | CLK>QN:rising_edge fall_slew_ps at 80 ps, 0.72 fF | 2.41 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 5.81 ps | pass |
| egl_on against sliced | leakage -1.22%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.57%, arcs -0.51% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 222.23 | 243.02 | 242.62 | 241.08 | 242.87 | 303.91 | -26.9% |
| (!CLK * !D * !SE * !SI * QN) | 195.15 | 214.18 | 213.82 | 212.42 | 214.15 | 275.48 | -29.2% |
| (!CLK * !D * !SE * SI * !QN) | 233.65 | 257.09 | 257.14 | 255.04 | 257.20 | 326.87 | -28.5% |
| (!CLK * !D * !SE * SI * QN) | 206.72 | 228.44 | 228.31 | 226.45 | 228.53 | 298.43 | -30.7% |
| (!CLK * !D * SE * !SI * !QN) | 223.42 | 244.31 | 244.77 | 242.24 | 244.21 | 302.47 | -26.1% |
| (!CLK * !D * SE * !SI * QN) | 196.35 | 215.53 | 215.16 | 213.71 | 215.63 | 274.03 | -28.3% |
| (!CLK * !D * SE * SI * !QN) | 226.18 | 246.33 | 246.36 | 244.90 | 246.37 | 293.07 | -22.8% |
| (!CLK * !D * SE * SI * QN) | 238.64 | 261.99 | 262.03 | 260.08 | 262.02 | 322.93 | -26.1% |
| (!CLK * D * !SE * !SI * !QN) | 223.33 | 243.64 | 243.67 | 242.09 | 243.67 | 292.76 | -23.7% |
| (!CLK * D * !SE * !SI * QN) | 235.80 | 259.30 | 259.30 | 257.26 | 259.32 | 322.62 | -26.9% |
| (!CLK * D * !SE * SI * !QN) | 223.98 | 244.16 | 244.17 | 242.62 | 244.19 | 293.57 | -23.7% |
| (!CLK * D * !SE * SI * QN) | 236.43 | 259.82 | 259.83 | 257.79 | 259.84 | 323.43 | -26.9% |
| (!CLK * D * SE * !SI * !QN) | 234.77 | 256.93 | 256.66 | 254.83 | 256.97 | 325.42 | -27.9% |
| (!CLK * D * SE * !SI * QN) | 207.82 | 228.30 | 228.09 | 226.31 | 228.26 | 296.99 | -30.0% |
| (!CLK * D * SE * SI * !QN) | 226.85 | 246.99 | 247.05 | 245.56 | 247.03 | 294.24 | -22.9% |
| (!CLK * D * SE * SI * QN) | 239.31 | 262.65 | 262.67 | 260.73 | 262.67 | 324.10 | -26.2% |
| (CLK * !D * !SE * !SI * !QN) | 185.30 | 201.28 | 201.20 | 200.11 | 201.26 | 244.51 | -24.2% |
| (CLK * !D * !SE * !SI * QN) | 163.06 | 180.72 | 181.02 | 179.13 | 180.90 | 229.19 | -28.9% |
| (CLK * !D * !SE * SI * !QN) | 185.88 | 201.88 | 201.78 | 200.72 | 201.96 | 245.68 | -24.3% |
| (CLK * !D * !SE * SI * QN) | 164.66 | 182.67 | 183.26 | 181.02 | 182.67 | 232.39 | -29.1% |
| (CLK * !D * SE * !SI * !QN) | 186.41 | 201.89 | 201.73 | 200.80 | 201.87 | 243.07 | -23.3% |
| (CLK * !D * SE * !SI * QN) | 164.23 | 181.36 | 180.92 | 179.88 | 181.35 | 227.75 | -27.9% |
| (CLK * !D * SE * SI * !QN) | 167.51 | 181.34 | 181.27 | 180.40 | 181.46 | 218.50 | -23.3% |
| (CLK * !D * SE * SI * QN) | 176.62 | 196.47 | 196.50 | 194.68 | 196.49 | 251.42 | -29.8% |
| (CLK * D * !SE * !SI * !QN) | 165.84 | 180.35 | 180.24 | 179.24 | 180.38 | 219.57 | -24.5% |
| (CLK * D * !SE * !SI * QN) | 175.49 | 195.93 | 195.95 | 194.03 | 195.95 | 252.87 | -30.6% |
| (CLK * D * !SE * SI * !QN) | 166.80 | 181.21 | 181.12 | 180.15 | 181.24 | 220.93 | -24.5% |
| (CLK * D * !SE * SI * QN) | 176.15 | 196.57 | 196.59 | 194.67 | 196.58 | 254.03 | -30.7% |
| (CLK * D * SE * !SI * !QN) | 187.06 | 202.52 | 202.41 | 201.44 | 202.48 | 244.23 | -23.4% |
| (CLK * D * SE * !SI * QN) | 165.85 | 183.19 | 182.13 | 181.63 | 183.18 | 230.95 | -28.2% |
| (CLK * D * SE * SI * !QN) | 168.11 | 181.96 | 181.87 | 181.09 | 182.05 | 219.66 | -23.5% |
| (CLK * D * SE * SI * QN) | 177.29 | 197.12 | 197.15 | 195.34 | 197.14 | 252.59 | -29.8% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 26.9% over 32 states (limit 25%). The leakage groups of SDFHx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
