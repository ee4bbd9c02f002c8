# DFFHQNx1_ASAP7_75t_R__all_neck7 at TT

Run 20261221-091517-4364fe: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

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
- M12 = neck7_M12: Le 18.815 nm, NFINe 1.9945, Lon 18.918 nm, Loff 18.836 nm
- M13 = neck7_M13: Le 18.710 nm, NFINe 1.9955, Lon 18.794 nm, Loff 18.727 nm
- M14 = neck7_M14: Le 18.845 nm, NFINe 2.9929, Lon 18.934 nm, Loff 18.863 nm
- M15 = neck7_M15: Le 18.903 nm, NFINe 2.9918, Lon 19.005 nm, Loff 18.924 nm
- M16 = neck7_M16: Le 19.149 nm, NFINe 0.9982, Lon 19.218 nm, Loff 19.163 nm
- M17 = neck7_M17: Le 19.211 nm, NFINe 0.9988, Lon 19.256 nm, Loff 19.220 nm
- M18 = neck7_M18: Le 18.883 nm, NFINe 0.9978, Lon 18.967 nm, Loff 18.900 nm
- M19 = neck7_M19: Le 19.027 nm, NFINe 0.9977, Lon 19.114 nm, Loff 19.045 nm
- M20 = neck7_M20: Le 19.152 nm, NFINe 0.9987, Lon 19.201 nm, Loff 19.162 nm
- M21 = neck7_M21: Le 19.391 nm, NFINe 0.9993, Lon 19.419 nm, Loff 19.397 nm
- M22 = neck7_M22: Le 19.443 nm, NFINe 0.9993, Lon 19.470 nm, Loff 19.449 nm
- M23 = neck7_M23: Le 18.799 nm, NFINe 2.9906, Lon 18.916 nm, Loff 18.823 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.19% (162.3 against 162 pW) | (CLK * !D * QN) | 23.1 pW at (!CLK * !D * !QN) | 10.7 pW | pass |
| arcs | -0.18% (18.19 against 18.22 ps) | CLK>QN:rising_edge rise_slew_ps at 80 ps, 0.72 fF | 2.91 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 5.81 ps | pass |
| egl_on against sliced | leakage -0.92%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.11%, arcs -0.41% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 190.08 | 213.35 | 213.20 | 211.23 | 213.35 | 260.15 | -26.9% |
| (!CLK * !D * QN) | 163.16 | 181.00 | 180.87 | 179.49 | 181.05 | 231.71 | -29.6% |
| (!CLK * D * !QN) | 176.01 | 197.15 | 197.20 | 195.44 | 197.18 | 230.67 | -23.7% |
| (!CLK * D * QN) | 188.47 | 209.88 | 209.93 | 208.11 | 209.90 | 260.53 | -27.7% |
| (CLK * !D * !QN) | 171.31 | 193.06 | 192.96 | 191.23 | 193.11 | 224.47 | -23.7% |
| (CLK * !D * QN) | 147.07 | 162.35 | 162.04 | 160.79 | 162.22 | 205.31 | -28.4% |
| (CLK * D * !QN) | 146.21 | 163.69 | 163.54 | 162.11 | 163.68 | 192.23 | -23.9% |
| (CLK * D * QN) | 161.56 | 177.86 | 177.86 | 176.43 | 177.86 | 232.82 | -30.6% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.3% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
