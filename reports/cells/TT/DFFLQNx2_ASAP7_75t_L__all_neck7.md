# DFFLQNx2_ASAP7_75t_L__all_neck7 at TT

Run 20261221-154641-ffe17d: `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt`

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
- M12 = neck7_M12: Le 18.827 nm, NFINe 2.9957, Lon 18.947 nm, Loff 18.838 nm
- M13 = neck7_M13: Le 18.712 nm, NFINe 1.9960, Lon 18.797 nm, Loff 18.728 nm
- M14 = neck7_M14: Le 18.733 nm, NFINe 1.9948, Lon 18.842 nm, Loff 18.753 nm
- M15 = neck7_M15: Le 18.906 nm, NFINe 2.9927, Lon 19.009 nm, Loff 18.924 nm
- M16 = neck7_M16: Le 19.253 nm, NFINe 2.9967, Lon 19.301 nm, Loff 19.262 nm
- M17 = neck7_M17: Le 19.212 nm, NFINe 0.9989, Lon 19.258 nm, Loff 19.220 nm
- M18 = neck7_M18: Le 18.886 nm, NFINe 0.9980, Lon 18.970 nm, Loff 18.901 nm
- M19 = neck7_M19: Le 19.029 nm, NFINe 0.9979, Lon 19.117 nm, Loff 19.045 nm
- M20 = neck7_M20: Le 19.153 nm, NFINe 0.9988, Lon 19.203 nm, Loff 19.162 nm
- M21 = neck7_M21: Le 19.391 nm, NFINe 0.9993, Lon 19.420 nm, Loff 19.397 nm
- M22 = neck7_M22: Le 19.444 nm, NFINe 0.9994, Lon 19.471 nm, Loff 19.449 nm
- M23 = neck7_M23: Le 18.725 nm, NFINe 0.9969, Lon 18.856 nm, Loff 18.749 nm
- M24 = neck7_M24: Le 19.335 nm, NFINe 2.9977, Lon 19.368 nm, Loff 19.342 nm
- M25 = neck7_M25: Le 18.458 nm, NFINe 2.9918, Lon 18.571 nm, Loff 18.478 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.03% (1720 against 1720 pW) | (!CLK * !D * QN) | 320 pW at (CLK * !D * !QN) | 122 pW | pass |
| arcs | -0.21% (15.25 against 15.28 ps) | CLK>QN:falling_edge rise_slew_ps at 80 ps, 0.72 fF | 2.22 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 4.2 ps | pass |
| egl_on against sliced | leakage -1.15%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.04%, arcs -0.33% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 1993.77 | 2273.16 | 2272.81 | 2251.60 | 2273.04 | 2681.00 | -25.6% |
| (!CLK * !D * QN) | 1509.13 | 1720.27 | 1719.74 | 1699.91 | 1720.38 | 2453.63 | -38.5% |
| (!CLK * D * !QN) | 1730.36 | 1982.42 | 1982.06 | 1962.45 | 1982.51 | 2340.02 | -26.1% |
| (!CLK * D * QN) | 1687.52 | 1912.23 | 1912.20 | 1891.04 | 1912.26 | 2786.61 | -39.4% |
| (CLK * !D * !QN) | 2120.98 | 2440.60 | 2440.52 | 2415.43 | 2440.71 | 3040.29 | -30.2% |
| (CLK * !D * QN) | 1706.55 | 1957.72 | 1957.47 | 1936.41 | 1957.76 | 2773.00 | -38.5% |
| (CLK * D * !QN) | 1962.97 | 2256.88 | 2256.82 | 2234.52 | 2256.97 | 2669.44 | -26.5% |
| (CLK * D * QN) | 1990.13 | 2272.16 | 2272.06 | 2247.88 | 2272.24 | 3063.85 | -35.0% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib: median 32.6% over 8 states (limit 25%). The leakage groups of DFFLQNx2_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
