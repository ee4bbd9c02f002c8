# DFFLQNx2_ASAP7_75t_R__all_neck7 at TT

Run 20261221-091546-6e26aa: `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- M0 = neck7_M0: Le 18.978 nm, NFINe 1.9962, Lon 19.115 nm, Loff 18.997 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9966, Lon 18.887 nm, Loff 18.781 nm
- M2 = neck7_M2: Le 18.735 nm, NFINe 2.9951, Lon 18.853 nm, Loff 18.750 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9981, Lon 19.413 nm, Loff 19.372 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9990, Lon 19.300 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.740 nm, NFINe 0.9972, Lon 18.940 nm, Loff 18.766 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9983, Lon 18.849 nm, Loff 18.742 nm
- M7 = neck7_M7: Le 18.889 nm, NFINe 0.9975, Lon 19.069 nm, Loff 18.914 nm
- M8 = neck7_M8: Le 18.488 nm, NFINe 0.9976, Lon 18.662 nm, Loff 18.510 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9987, Lon 19.184 nm, Loff 19.102 nm
- M10 = neck7_M10: Le 19.280 nm, NFINe 0.9988, Lon 19.365 nm, Loff 19.292 nm
- M11 = neck7_M11: Le 18.934 nm, NFINe 2.9966, Lon 19.017 nm, Loff 18.946 nm
- M12 = neck7_M12: Le 18.812 nm, NFINe 2.9945, Lon 18.945 nm, Loff 18.830 nm
- M13 = neck7_M13: Le 18.710 nm, NFINe 1.9955, Lon 18.794 nm, Loff 18.727 nm
- M14 = neck7_M14: Le 18.730 nm, NFINe 1.9942, Lon 18.839 nm, Loff 18.752 nm
- M15 = neck7_M15: Le 18.903 nm, NFINe 2.9918, Lon 19.005 nm, Loff 18.924 nm
- M16 = neck7_M16: Le 19.252 nm, NFINe 2.9963, Lon 19.299 nm, Loff 19.262 nm
- M17 = neck7_M17: Le 19.211 nm, NFINe 0.9988, Lon 19.256 nm, Loff 19.220 nm
- M18 = neck7_M18: Le 18.883 nm, NFINe 0.9978, Lon 18.967 nm, Loff 18.900 nm
- M19 = neck7_M19: Le 19.027 nm, NFINe 0.9977, Lon 19.114 nm, Loff 19.045 nm
- M20 = neck7_M20: Le 19.152 nm, NFINe 0.9987, Lon 19.201 nm, Loff 19.162 nm
- M21 = neck7_M21: Le 19.391 nm, NFINe 0.9993, Lon 19.419 nm, Loff 19.397 nm
- M22 = neck7_M22: Le 19.443 nm, NFINe 0.9993, Lon 19.470 nm, Loff 19.449 nm
- M23 = neck7_M23: Le 18.722 nm, NFINe 0.9965, Lon 18.852 nm, Loff 18.748 nm
- M24 = neck7_M24: Le 19.335 nm, NFINe 2.9974, Lon 19.367 nm, Loff 19.341 nm
- M25 = neck7_M25: Le 18.455 nm, NFINe 2.9909, Lon 18.567 nm, Loff 18.477 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.29% (201.2 against 200.6 pW) | (!CLK * !D * QN) | 29.7 pW at (CLK * !D * !QN) | 12.9 pW | pass |
| arcs | -0.27% (17.9 against 17.95 ps) | CLK>QN:falling_edge rise_slew_ps at 40 ps, 0.72 fF | 2.84 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 5.36 ps | pass |
| egl_on against sliced | leakage -0.89%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.27%, arcs -0.47% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 210.23 | 236.74 | 236.59 | 234.76 | 236.81 | 273.46 | -23.1% |
| (!CLK * !D * QN) | 182.52 | 201.19 | 200.60 | 199.21 | 201.14 | 258.63 | -29.4% |
| (!CLK * D * !QN) | 185.05 | 208.89 | 208.93 | 207.08 | 208.96 | 241.22 | -23.3% |
| (!CLK * D * QN) | 196.96 | 216.70 | 216.71 | 214.80 | 216.72 | 286.15 | -31.2% |
| (CLK * !D * !QN) | 228.91 | 258.59 | 258.62 | 256.36 | 258.61 | 309.14 | -26.0% |
| (CLK * !D * QN) | 198.56 | 220.64 | 220.44 | 218.65 | 220.65 | 285.04 | -30.3% |
| (CLK * D * !QN) | 214.81 | 242.66 | 242.69 | 240.60 | 242.68 | 279.67 | -23.2% |
| (CLK * D * QN) | 223.88 | 249.29 | 249.30 | 247.09 | 249.30 | 313.86 | -28.7% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.3% over 8 states (limit 25%). The leakage groups of DFFLQNx2_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
