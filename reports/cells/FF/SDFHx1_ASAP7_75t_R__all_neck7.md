# SDFHx1_ASAP7_75t_R__all_neck7 at FF

Run 20261221-111819-a03f5f: `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- M0 = neck7_M0: Le 18.940 nm, NFINe 1.9957, Lon 19.118 nm, Loff 18.979 nm
- M1 = neck7_M1: Le 18.734 nm, NFINe 1.9962, Lon 18.890 nm, Loff 18.766 nm
- M2 = neck7_M2: Le 18.705 nm, NFINe 2.9945, Lon 18.855 nm, Loff 18.736 nm
- M3 = neck7_M3: Le 19.351 nm, NFINe 2.9978, Lon 19.414 nm, Loff 19.366 nm
- M4 = neck7_M4: Le 19.263 nm, NFINe 2.9972, Lon 19.342 nm, Loff 19.281 nm
- M5 = neck7_M5: Le 18.843 nm, NFINe 2.9930, Lon 19.037 nm, Loff 18.885 nm
- M6 = neck7_M6: Le 18.777 nm, NFINe 2.9947, Lon 18.923 nm, Loff 18.808 nm
- M7 = neck7_M7: Le 18.841 nm, NFINe 0.9972, Lon 19.072 nm, Loff 18.890 nm
- M8 = neck7_M8: Le 18.445 nm, NFINe 0.9973, Lon 18.665 nm, Loff 18.488 nm
- M9 = neck7_M9: Le 19.063 nm, NFINe 0.9985, Lon 19.186 nm, Loff 19.091 nm
- M10 = neck7_M10: Le 19.256 nm, NFINe 0.9987, Lon 19.367 nm, Loff 19.282 nm
- M11 = neck7_M11: Le 18.813 nm, NFINe 0.9986, Lon 18.932 nm, Loff 18.838 nm
- M12 = neck7_M12: Le 18.743 nm, NFINe 0.9976, Lon 18.943 nm, Loff 18.785 nm
- M13 = neck7_M13: Le 18.596 nm, NFINe 0.9984, Lon 18.728 nm, Loff 18.623 nm
- M14 = neck7_M14: Le 18.729 nm, NFINe 0.9979, Lon 18.904 nm, Loff 18.765 nm
- M15 = neck7_M15: Le 18.851 nm, NFINe 2.9939, Lon 19.019 nm, Loff 18.887 nm
- M16 = neck7_M16: Le 19.223 nm, NFINe 1.9974, Lon 19.283 nm, Loff 19.231 nm
- M17 = neck7_M17: Le 19.187 nm, NFINe 1.9974, Lon 19.247 nm, Loff 19.195 nm
- M18 = neck7_M18: Le 18.831 nm, NFINe 2.9934, Lon 18.932 nm, Loff 18.844 nm
- M19 = neck7_M19: Le 19.046 nm, NFINe 2.9939, Lon 19.139 nm, Loff 19.058 nm
- M20 = neck7_M20: Le 19.228 nm, NFINe 2.9967, Lon 19.277 nm, Loff 19.234 nm
- M21 = neck7_M21: Le 19.389 nm, NFINe 2.9979, Lon 19.422 nm, Loff 19.394 nm
- M22 = neck7_M22: Le 19.430 nm, NFINe 2.9978, Lon 19.464 nm, Loff 19.435 nm
- M23 = neck7_M23: Le 18.699 nm, NFINe 0.9965, Lon 18.858 nm, Loff 18.720 nm
- M24 = neck7_M24: Le 19.290 nm, NFINe 0.9989, Lon 19.340 nm, Loff 19.297 nm
- M25 = neck7_M25: Le 18.447 nm, NFINe 0.9970, Lon 18.582 nm, Loff 18.464 nm
- M26 = neck7_M26: Le 18.915 nm, NFINe 0.9958, Lon 19.105 nm, Loff 18.940 nm
- M27 = neck7_M27: Le 19.224 nm, NFINe 0.9983, Lon 19.300 nm, Loff 19.234 nm
- M28 = neck7_M28: Le 19.170 nm, NFINe 0.9990, Lon 19.216 nm, Loff 19.176 nm
- M29 = neck7_M29: Le 18.909 nm, NFINe 0.9981, Lon 18.996 nm, Loff 18.921 nm
- M30 = neck7_M30: Le 19.425 nm, NFINe 0.9988, Lon 19.483 nm, Loff 19.433 nm
- M31 = neck7_M31: Le 19.393 nm, NFINe 2.9964, Lon 19.448 nm, Loff 19.401 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -2.25% (158.3 against 162 pW) | (CLK * !D * !SE * SI * QN) | 13 pW at (CLK * !D * !SE * SI * QN) | 8.1 pW | pass |
| arcs | -0.21% (13.07 against 13.1 ps) | CLK>QN:rising_edge rise_slew_ps at 20 ps, 0.72 fF | 1.55 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 4.11 ps | pass |
| egl_on against sliced | leakage -2.98%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage -2.28%, arcs -0.41% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 167.50 | 177.61 | 177.83 | 176.52 | 177.49 | 207.15 | -19.1% |
| (!CLK * !D * !SE * !SI * QN) | 175.33 | 185.03 | 185.28 | 183.95 | 184.93 | 214.33 | -18.2% |
| (!CLK * !D * !SE * SI * !QN) | 172.14 | 183.82 | 183.28 | 182.60 | 183.83 | 217.77 | -21.0% |
| (!CLK * !D * !SE * SI * QN) | 179.81 | 191.20 | 190.96 | 190.03 | 191.24 | 224.96 | -20.1% |
| (!CLK * !D * SE * !SI * !QN) | 159.83 | 170.04 | 169.97 | 168.92 | 170.19 | 198.37 | -19.4% |
| (!CLK * !D * SE * !SI * QN) | 167.66 | 177.58 | 177.45 | 176.39 | 177.48 | 205.55 | -18.4% |
| (!CLK * !D * SE * SI * !QN) | 131.29 | 140.40 | 140.43 | 139.59 | 140.46 | 163.29 | -19.6% |
| (!CLK * !D * SE * SI * QN) | 154.43 | 165.53 | 165.59 | 164.38 | 165.55 | 194.93 | -20.8% |
| (!CLK * D * !SE * !SI * !QN) | 137.80 | 147.19 | 147.23 | 146.29 | 147.24 | 171.10 | -19.5% |
| (!CLK * D * !SE * !SI * QN) | 160.94 | 172.31 | 172.39 | 171.08 | 172.34 | 202.74 | -20.6% |
| (!CLK * D * !SE * SI * !QN) | 139.20 | 148.47 | 148.56 | 147.60 | 148.54 | 172.86 | -19.5% |
| (!CLK * D * !SE * SI * QN) | 162.34 | 173.60 | 173.71 | 172.37 | 173.64 | 204.50 | -20.6% |
| (!CLK * D * SE * !SI * !QN) | 164.58 | 175.55 | 175.08 | 174.28 | 175.44 | 208.99 | -21.3% |
| (!CLK * D * SE * !SI * QN) | 172.34 | 182.87 | 182.40 | 181.64 | 182.81 | 216.18 | -20.3% |
| (!CLK * D * SE * SI * !QN) | 132.51 | 141.57 | 141.66 | 140.77 | 141.64 | 165.06 | -19.7% |
| (!CLK * D * SE * SI * QN) | 155.64 | 166.70 | 166.80 | 165.56 | 166.73 | 196.70 | -20.9% |
| (CLK * !D * !SE * !SI * !QN) | 109.80 | 117.36 | 117.19 | 116.64 | 117.41 | 137.97 | -20.4% |
| (CLK * !D * !SE * !SI * QN) | 148.17 | 157.08 | 157.44 | 156.03 | 157.15 | 179.59 | -17.5% |
| (CLK * !D * !SE * SI * !QN) | 111.05 | 118.49 | 118.22 | 117.79 | 118.48 | 139.71 | -20.5% |
| (CLK * !D * !SE * SI * QN) | 149.01 | 158.35 | 161.99 | 157.16 | 158.29 | 181.52 | -17.9% |
| (CLK * !D * SE * !SI * !QN) | 102.27 | 109.36 | 109.14 | 108.80 | 109.44 | 129.19 | -20.8% |
| (CLK * !D * SE * !SI * QN) | 140.48 | 149.16 | 149.28 | 148.15 | 149.15 | 170.81 | -17.8% |
| (CLK * !D * SE * SI * !QN) | 95.77 | 101.99 | 101.90 | 101.42 | 102.07 | 120.08 | -20.2% |
| (CLK * !D * SE * SI * QN) | 147.51 | 157.69 | 157.72 | 156.58 | 157.71 | 184.22 | -19.9% |
| (CLK * D * !SE * !SI * !QN) | 102.91 | 109.67 | 109.50 | 109.04 | 109.62 | 128.54 | -19.9% |
| (CLK * D * !SE * !SI * QN) | 155.04 | 165.71 | 165.71 | 164.50 | 165.71 | 193.00 | -19.7% |
| (CLK * D * !SE * SI * !QN) | 104.33 | 110.92 | 110.75 | 110.36 | 111.05 | 130.47 | -20.0% |
| (CLK * D * !SE * SI * QN) | 156.25 | 166.85 | 166.86 | 165.66 | 166.87 | 194.77 | -19.8% |
| (CLK * D * SE * !SI * !QN) | 103.45 | 110.40 | 110.45 | 109.87 | 110.50 | 130.93 | -21.0% |
| (CLK * D * SE * !SI * QN) | 141.57 | 150.43 | 150.48 | 149.29 | 150.35 | 172.74 | -18.0% |
| (CLK * D * SE * SI * !QN) | 97.01 | 103.26 | 103.06 | 102.61 | 103.21 | 121.85 | -20.4% |
| (CLK * D * SE * SI * QN) | 148.72 | 158.88 | 158.89 | 157.76 | 158.89 | 185.99 | -20.0% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 20.0% over 32 states (limit 25%). SDFHx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
