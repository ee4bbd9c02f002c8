# DFFHQNx1_ASAP7_75t_L__all_neck7 at TT

Run 20261221-154608-e0b6b7: `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt`

- M0 = neck7_M0: Le 18.994 nm, NFINe 1.9971, Lon 19.117 nm, Loff 19.005 nm
- M1 = neck7_M1: Le 18.779 nm, NFINe 1.9974, Lon 18.889 nm, Loff 18.788 nm
- M2 = neck7_M2: Le 18.748 nm, NFINe 2.9962, Lon 18.854 nm, Loff 18.757 nm
- M3 = neck7_M3: Le 19.371 nm, NFINe 2.9985, Lon 19.413 nm, Loff 19.375 nm
- M4 = neck7_M4: Le 19.235 nm, NFINe 0.9992, Lon 19.301 nm, Loff 19.241 nm
- M5 = neck7_M5: Le 18.763 nm, NFINe 0.9978, Lon 18.942 nm, Loff 18.778 nm
- M6 = neck7_M6: Le 18.739 nm, NFINe 0.9987, Lon 18.850 nm, Loff 18.749 nm
- M7 = neck7_M7: Le 18.910 nm, NFINe 0.9981, Lon 19.071 nm, Loff 18.924 nm
- M8 = neck7_M8: Le 18.508 nm, NFINe 0.9981, Lon 18.664 nm, Loff 18.521 nm
- M9 = neck7_M9: Le 19.100 nm, NFINe 0.9990, Lon 19.185 nm, Loff 19.108 nm
- M10 = neck7_M10: Le 19.290 nm, NFINe 0.9991, Lon 19.366 nm, Loff 19.297 nm
- M11 = neck7_M11: Le 18.944 nm, NFINe 2.9973, Lon 19.018 nm, Loff 18.950 nm
- M12 = neck7_M12: Le 18.818 nm, NFINe 1.9950, Lon 18.922 nm, Loff 18.836 nm
- M13 = neck7_M13: Le 18.712 nm, NFINe 1.9960, Lon 18.797 nm, Loff 18.728 nm
- M14 = neck7_M14: Le 18.847 nm, NFINe 2.9936, Lon 18.937 nm, Loff 18.863 nm
- M15 = neck7_M15: Le 18.906 nm, NFINe 2.9927, Lon 19.009 nm, Loff 18.924 nm
- M16 = neck7_M16: Le 19.151 nm, NFINe 0.9984, Lon 19.220 nm, Loff 19.164 nm
- M17 = neck7_M17: Le 19.212 nm, NFINe 0.9989, Lon 19.258 nm, Loff 19.220 nm
- M18 = neck7_M18: Le 18.886 nm, NFINe 0.9980, Lon 18.970 nm, Loff 18.901 nm
- M19 = neck7_M19: Le 19.029 nm, NFINe 0.9979, Lon 19.117 nm, Loff 19.045 nm
- M20 = neck7_M20: Le 19.153 nm, NFINe 0.9988, Lon 19.203 nm, Loff 19.162 nm
- M21 = neck7_M21: Le 19.391 nm, NFINe 0.9993, Lon 19.420 nm, Loff 19.397 nm
- M22 = neck7_M22: Le 19.444 nm, NFINe 0.9994, Lon 19.471 nm, Loff 19.449 nm
- M23 = neck7_M23: Le 18.802 nm, NFINe 2.9916, Lon 18.920 nm, Loff 18.823 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.03% (1388 against 1388 pW) | (CLK * !D * QN) | 252 pW at (!CLK * !D * !QN) | 99.4 pW | pass |
| arcs | -0.19% (15.22 against 15.25 ps) | CLK>QN:rising_edge rise_slew_ps at 40 ps, 0.72 fF | 2.16 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 4.52 ps | pass |
| egl_on against sliced | leakage -1.12%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.03%, arcs -0.43% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 1735.77 | 1987.68 | 1987.44 | 1965.22 | 1987.71 | 2554.36 | -32.0% |
| (!CLK * !D * QN) | 1415.08 | 1616.08 | 1615.79 | 1599.63 | 1616.17 | 2252.54 | -37.2% |
| (!CLK * D * !QN) | 1577.74 | 1802.07 | 1802.02 | 1783.41 | 1802.16 | 2183.63 | -27.7% |
| (!CLK * D * QN) | 1698.71 | 1932.81 | 1932.74 | 1913.29 | 1932.88 | 2543.30 | -33.2% |
| (CLK * !D * !QN) | 1608.53 | 1838.62 | 1838.41 | 1818.66 | 1838.66 | 2195.19 | -26.7% |
| (CLK * !D * QN) | 1217.80 | 1388.25 | 1387.90 | 1373.27 | 1388.36 | 1933.16 | -37.0% |
| (CLK * D * !QN) | 1345.11 | 1531.18 | 1531.02 | 1515.48 | 1531.39 | 1854.21 | -27.5% |
| (CLK * D * QN) | 1396.13 | 1580.22 | 1580.21 | 1564.46 | 1580.25 | 2266.14 | -38.4% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib: median 32.6% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
