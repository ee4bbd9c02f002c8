# SDFHx1_ASAP7_75t_R__all_neck7 at TT

Run 20261220-181309-b72d83: `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --jobs 4 --out build-release`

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
| leakage | +0.60% (179.9 against 178.9 pW) | (CLK * D * SE * !SI * QN) | 23.5 pW at (!CLK * D * !SE * !SI * QN) | 12.9 pW | pass |
| arcs | -0.18% (19.65 against 19.69 ps) | CLK>QN:rising_edge fall_slew_ps at 80 ps, 0.72 fF | 2.41 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 5.81 ps | pass |
| egl_on against sliced | leakage -1.23%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.58%, arcs -0.50% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 222.23 | 243.02 | 242.62 | 241.08 | 242.87 | 303.91 | -26.9% |
| (!CLK * !D * !SE * !SI * QN) | 195.15 | 214.18 | 213.82 | 212.42 | 214.15 | 275.48 | -29.2% |
| (!CLK * !D * !SE * SI * !QN) | 233.64 | 257.08 | 257.13 | 255.03 | 257.19 | 326.87 | -28.5% |
| (!CLK * !D * !SE * SI * QN) | 206.71 | 228.43 | 228.29 | 226.44 | 228.52 | 298.43 | -30.7% |
| (!CLK * !D * SE * !SI * !QN) | 221.86 | 242.83 | 243.28 | 240.74 | 242.72 | 302.47 | -26.6% |
| (!CLK * !D * SE * !SI * QN) | 194.80 | 214.04 | 213.66 | 212.22 | 214.14 | 274.03 | -28.9% |
| (!CLK * !D * SE * SI * !QN) | 223.43 | 243.70 | 243.71 | 242.25 | 243.73 | 293.07 | -23.8% |
| (!CLK * !D * SE * SI * QN) | 235.89 | 259.35 | 259.37 | 257.42 | 259.37 | 322.93 | -27.0% |
| (!CLK * D * !SE * !SI * !QN) | 222.15 | 242.49 | 242.52 | 240.94 | 242.52 | 292.76 | -24.1% |
| (!CLK * D * !SE * !SI * QN) | 234.62 | 258.15 | 258.15 | 256.11 | 258.17 | 322.62 | -27.3% |
| (!CLK * D * !SE * SI * !QN) | 221.60 | 241.86 | 241.86 | 240.30 | 241.89 | 293.57 | -24.5% |
| (!CLK * D * !SE * SI * QN) | 234.06 | 257.52 | 257.52 | 255.48 | 257.54 | 323.43 | -27.6% |
| (!CLK * D * SE * !SI * !QN) | 233.21 | 255.43 | 255.16 | 253.33 | 255.47 | 325.42 | -28.3% |
| (!CLK * D * SE * !SI * QN) | 206.25 | 226.80 | 226.59 | 224.81 | 226.76 | 296.99 | -30.6% |
| (!CLK * D * SE * SI * !QN) | 222.94 | 243.23 | 243.26 | 241.77 | 243.25 | 294.24 | -24.2% |
| (!CLK * D * SE * SI * QN) | 235.41 | 258.88 | 258.88 | 256.94 | 258.90 | 324.10 | -27.4% |
| (CLK * !D * !SE * !SI * !QN) | 184.52 | 200.52 | 200.43 | 199.34 | 200.50 | 244.51 | -24.5% |
| (CLK * !D * !SE * !SI * QN) | 162.27 | 179.96 | 180.26 | 178.37 | 180.14 | 229.19 | -29.2% |
| (CLK * !D * !SE * SI * !QN) | 183.94 | 200.01 | 199.89 | 198.84 | 200.08 | 245.68 | -25.1% |
| (CLK * !D * !SE * SI * QN) | 162.85 | 180.93 | 181.49 | 179.27 | 180.93 | 232.39 | -29.9% |
| (CLK * !D * SE * !SI * !QN) | 184.07 | 199.65 | 199.47 | 198.54 | 199.62 | 243.07 | -24.3% |
| (CLK * !D * SE * !SI * QN) | 161.89 | 179.11 | 178.66 | 177.62 | 179.10 | 227.75 | -28.9% |
| (CLK * !D * SE * SI * !QN) | 164.01 | 177.97 | 177.88 | 177.01 | 178.09 | 218.50 | -24.9% |
| (CLK * !D * SE * SI * QN) | 173.12 | 193.11 | 193.11 | 191.30 | 193.13 | 251.42 | -31.1% |
| (CLK * D * !SE * !SI * !QN) | 163.89 | 178.46 | 178.34 | 177.34 | 178.48 | 219.57 | -25.4% |
| (CLK * D * !SE * !SI * QN) | 173.54 | 194.04 | 194.06 | 192.13 | 194.05 | 252.87 | -31.4% |
| (CLK * D * !SE * SI * !QN) | 163.69 | 178.20 | 178.09 | 177.12 | 178.22 | 220.93 | -25.9% |
| (CLK * D * !SE * SI * QN) | 173.05 | 193.56 | 193.57 | 191.65 | 193.57 | 254.03 | -31.9% |
| (CLK * D * SE * !SI * !QN) | 183.57 | 199.15 | 199.02 | 198.06 | 199.11 | 244.23 | -24.8% |
| (CLK * D * SE * !SI * QN) | 162.48 | 179.95 | 178.89 | 178.37 | 179.93 | 230.95 | -29.6% |
| (CLK * D * SE * SI * !QN) | 163.45 | 177.47 | 177.35 | 176.57 | 177.55 | 219.66 | -25.6% |
| (CLK * D * SE * SI * QN) | 172.63 | 192.63 | 192.64 | 190.83 | 192.64 | 252.59 | -31.7% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.3% over 32 states (limit 25%). The leakage groups of SDFHx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
