# DFFASRHQNx1_ASAP7_75t_R__all_neck7 at FF

Run 20261221-111818-1f0883: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- M0 = neck7_M0: Le 18.940 nm, NFINe 1.9957, Lon 19.118 nm, Loff 18.979 nm
- M1 = neck7_M1: Le 18.734 nm, NFINe 1.9962, Lon 18.890 nm, Loff 18.766 nm
- M2 = neck7_M2: Le 18.705 nm, NFINe 2.9945, Lon 18.855 nm, Loff 18.736 nm
- M3 = neck7_M3: Le 19.351 nm, NFINe 2.9978, Lon 19.414 nm, Loff 19.366 nm
- M4 = neck7_M4: Le 19.205 nm, NFINe 0.9988, Lon 19.301 nm, Loff 19.228 nm
- M5 = neck7_M5: Le 18.688 nm, NFINe 0.9969, Lon 18.943 nm, Loff 18.740 nm
- M6 = neck7_M6: Le 18.694 nm, NFINe 0.9981, Lon 18.851 nm, Loff 18.726 nm
- M7 = neck7_M7: Le 18.935 nm, NFINe 1.9953, Lon 19.131 nm, Loff 18.977 nm
- M8 = neck7_M8: Le 18.443 nm, NFINe 1.9951, Lon 18.643 nm, Loff 18.481 nm
- M9 = neck7_M9: Le 19.063 nm, NFINe 0.9985, Lon 19.186 nm, Loff 19.091 nm
- M10 = neck7_M10: Le 19.330 nm, NFINe 1.9978, Lon 19.423 nm, Loff 19.352 nm
- M11 = neck7_M11: Le 18.923 nm, NFINe 1.9978, Lon 19.014 nm, Loff 18.942 nm
- M12 = neck7_M12: Le 18.764 nm, NFINe 1.9959, Lon 18.933 nm, Loff 18.799 nm
- M13 = neck7_M13: Le 18.670 nm, NFINe 1.9967, Lon 18.806 nm, Loff 18.698 nm
- M14 = neck7_M14: Le 18.678 nm, NFINe 1.9957, Lon 18.854 nm, Loff 18.714 nm
- M15 = neck7_M15: Le 18.851 nm, NFINe 2.9939, Lon 19.019 nm, Loff 18.887 nm
- M16 = neck7_M16: Le 19.223 nm, NFINe 1.9974, Lon 19.283 nm, Loff 19.231 nm
- M17 = neck7_M17: Le 19.187 nm, NFINe 1.9974, Lon 19.247 nm, Loff 19.195 nm
- M18 = neck7_M18: Le 18.831 nm, NFINe 2.9934, Lon 18.932 nm, Loff 18.844 nm
- M19 = neck7_M19: Le 19.046 nm, NFINe 2.9939, Lon 19.139 nm, Loff 19.058 nm
- M20 = neck7_M20: Le 19.222 nm, NFINe 1.9979, Lon 19.269 nm, Loff 19.229 nm
- M21 = neck7_M21: Le 19.403 nm, NFINe 1.9986, Lon 19.435 nm, Loff 19.407 nm
- M22 = neck7_M22: Le 19.420 nm, NFINe 1.9984, Lon 19.456 nm, Loff 19.425 nm
- M23 = neck7_M23: Le 18.699 nm, NFINe 0.9965, Lon 18.858 nm, Loff 18.720 nm
- M24 = neck7_M24: Le 19.290 nm, NFINe 0.9989, Lon 19.340 nm, Loff 19.297 nm
- M25 = neck7_M25: Le 18.414 nm, NFINe 1.9937, Lon 18.555 nm, Loff 18.431 nm
- M26 = neck7_M26: Le 19.066 nm, NFINe 1.9940, Lon 19.204 nm, Loff 19.085 nm
- M27 = neck7_M27: Le 19.224 nm, NFINe 0.9983, Lon 19.300 nm, Loff 19.234 nm
- M28 = neck7_M28: Le 19.170 nm, NFINe 0.9990, Lon 19.216 nm, Loff 19.176 nm
- M29 = neck7_M29: Le 18.909 nm, NFINe 0.9981, Lon 18.996 nm, Loff 18.921 nm
- M30 = neck7_M30: Le 19.425 nm, NFINe 0.9988, Lon 19.483 nm, Loff 19.433 nm
- M31 = neck7_M31: Le 19.268 nm, NFINe 0.9986, Lon 19.334 nm, Loff 19.277 nm
- M32 = neck7_M32: Le 18.534 nm, NFINe 2.9927, Lon 18.645 nm, Loff 18.548 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.67% (160.2 against 159.2 pW) | (CLK * !D * !RESETN * SETN * QN) | 14 pW at (!CLK * D * RESETN * SETN * QN) | 9.46 pW | pass |
| arcs | -0.25% (13.56 against 13.59 ps) | CLK>QN:rising_edge rise_slew_ps at 10 ps, 0.72 fF | 2.23 ps at RESETN>QN:preset rise_delay_ps at 80 ps, 11.52 fF | 4.48 ps | pass |
| egl_on against sliced | leakage -0.83%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.80%, arcs -0.43% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 173.94 | 186.16 | 185.64 | 185.06 | 186.28 | 214.38 | -18.9% |
| (!CLK * !D * !RESETN * SETN * QN) | 165.36 | 176.76 | 175.97 | 175.37 | 176.89 | 202.97 | -18.5% |
| (!CLK * !D * RESETN * !SETN * !QN) | 163.18 | 174.16 | 173.88 | 172.98 | 174.22 | 199.84 | -18.3% |
| (!CLK * !D * RESETN * SETN * !QN) | 157.79 | 171.06 | 170.87 | 169.76 | 171.07 | 200.25 | -21.2% |
| (!CLK * !D * RESETN * SETN * QN) | 171.30 | 184.06 | 184.00 | 182.75 | 184.20 | 214.49 | -20.1% |
| (!CLK * D * !RESETN * !SETN * !QN) | 154.56 | 166.84 | 166.77 | 165.63 | 166.90 | 189.03 | -18.2% |
| (!CLK * D * !RESETN * SETN * QN) | 174.59 | 188.23 | 188.16 | 186.80 | 188.28 | 216.82 | -19.5% |
| (!CLK * D * RESETN * !SETN * !QN) | 136.09 | 145.92 | 145.41 | 145.04 | 146.10 | 162.26 | -16.1% |
| (!CLK * D * RESETN * SETN * !QN) | 146.23 | 158.54 | 158.60 | 157.42 | 158.59 | 181.60 | -19.5% |
| (!CLK * D * RESETN * SETN * QN) | 175.18 | 189.20 | 189.23 | 187.65 | 189.22 | 220.30 | -20.5% |
| (CLK * !D * !RESETN * !SETN * !QN) | 153.85 | 164.14 | 163.15 | 162.92 | 164.01 | 185.63 | -17.1% |
| (CLK * !D * !RESETN * SETN * QN) | 152.44 | 160.23 | 159.17 | 159.49 | 160.44 | 180.49 | -15.5% |
| (CLK * !D * RESETN * !SETN * !QN) | 130.93 | 141.81 | 141.50 | 140.89 | 141.93 | 160.16 | -18.2% |
| (CLK * !D * RESETN * SETN * !QN) | 137.92 | 150.50 | 150.27 | 149.44 | 150.64 | 173.07 | -20.3% |
| (CLK * !D * RESETN * SETN * QN) | 160.19 | 169.64 | 169.51 | 168.65 | 169.71 | 195.22 | -17.9% |
| (CLK * D * !RESETN * !SETN * !QN) | 161.79 | 172.60 | 172.02 | 171.44 | 172.54 | 200.82 | -19.4% |
| (CLK * D * !RESETN * SETN * QN) | 160.40 | 168.70 | 168.52 | 167.92 | 168.89 | 195.67 | -18.0% |
| (CLK * D * RESETN * !SETN * !QN) | 122.58 | 131.54 | 131.08 | 130.88 | 131.72 | 148.54 | -17.5% |
| (CLK * D * RESETN * SETN * !QN) | 129.51 | 140.28 | 140.18 | 139.39 | 140.37 | 161.46 | -19.8% |
| (CLK * D * RESETN * SETN * QN) | 168.09 | 178.23 | 178.27 | 177.09 | 178.27 | 210.41 | -20.1% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 18.7% over 20 states (limit 25%). DFFASRHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
