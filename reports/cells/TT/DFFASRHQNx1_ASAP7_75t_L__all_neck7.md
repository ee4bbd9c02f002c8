# DFFASRHQNx1_ASAP7_75t_L__all_neck7 at TT

Run 20261221-154855-d0cce8: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt`

- M0 = neck7_M0: Le 18.994 nm, NFINe 1.9971, Lon 19.117 nm, Loff 19.005 nm
- M1 = neck7_M1: Le 18.779 nm, NFINe 1.9974, Lon 18.889 nm, Loff 18.788 nm
- M2 = neck7_M2: Le 18.748 nm, NFINe 2.9962, Lon 18.854 nm, Loff 18.757 nm
- M3 = neck7_M3: Le 19.371 nm, NFINe 2.9985, Lon 19.413 nm, Loff 19.375 nm
- M4 = neck7_M4: Le 19.235 nm, NFINe 0.9992, Lon 19.301 nm, Loff 19.241 nm
- M5 = neck7_M5: Le 18.763 nm, NFINe 0.9978, Lon 18.942 nm, Loff 18.778 nm
- M6 = neck7_M6: Le 18.739 nm, NFINe 0.9987, Lon 18.850 nm, Loff 18.749 nm
- M7 = neck7_M7: Le 18.994 nm, NFINe 1.9967, Lon 19.130 nm, Loff 19.006 nm
- M8 = neck7_M8: Le 18.498 nm, NFINe 1.9965, Lon 18.641 nm, Loff 18.510 nm
- M9 = neck7_M9: Le 19.100 nm, NFINe 0.9990, Lon 19.185 nm, Loff 19.108 nm
- M10 = neck7_M10: Le 19.359 nm, NFINe 1.9985, Lon 19.422 nm, Loff 19.365 nm
- M11 = neck7_M11: Le 18.950 nm, NFINe 1.9985, Lon 19.013 nm, Loff 18.955 nm
- M12 = neck7_M12: Le 18.813 nm, NFINe 1.9971, Lon 18.932 nm, Loff 18.824 nm
- M13 = neck7_M13: Le 18.709 nm, NFINe 1.9977, Lon 18.805 nm, Loff 18.717 nm
- M14 = neck7_M14: Le 18.728 nm, NFINe 1.9970, Lon 18.853 nm, Loff 18.739 nm
- M15 = neck7_M15: Le 18.901 nm, NFINe 2.9958, Lon 19.019 nm, Loff 18.911 nm
- M16 = neck7_M16: Le 19.233 nm, NFINe 1.9977, Lon 19.282 nm, Loff 19.242 nm
- M17 = neck7_M17: Le 19.197 nm, NFINe 1.9977, Lon 19.246 nm, Loff 19.206 nm
- M18 = neck7_M18: Le 18.847 nm, NFINe 2.9940, Lon 18.931 nm, Loff 18.862 nm
- M19 = neck7_M19: Le 19.061 nm, NFINe 2.9945, Lon 19.138 nm, Loff 19.075 nm
- M20 = neck7_M20: Le 19.230 nm, NFINe 1.9981, Lon 19.269 nm, Loff 19.237 nm
- M21 = neck7_M21: Le 19.408 nm, NFINe 1.9987, Lon 19.435 nm, Loff 19.413 nm
- M22 = neck7_M22: Le 19.425 nm, NFINe 1.9986, Lon 19.455 nm, Loff 19.431 nm
- M23 = neck7_M23: Le 18.725 nm, NFINe 0.9969, Lon 18.856 nm, Loff 18.749 nm
- M24 = neck7_M24: Le 19.298 nm, NFINe 0.9990, Lon 19.340 nm, Loff 19.306 nm
- M25 = neck7_M25: Le 18.436 nm, NFINe 1.9944, Lon 18.554 nm, Loff 18.457 nm
- M26 = neck7_M26: Le 19.089 nm, NFINe 1.9946, Lon 19.203 nm, Loff 19.110 nm
- M27 = neck7_M27: Le 19.236 nm, NFINe 0.9985, Lon 19.299 nm, Loff 19.248 nm
- M28 = neck7_M28: Le 19.177 nm, NFINe 0.9991, Lon 19.215 nm, Loff 19.184 nm
- M29 = neck7_M29: Le 18.923 nm, NFINe 0.9983, Lon 18.995 nm, Loff 18.936 nm
- M30 = neck7_M30: Le 19.434 nm, NFINe 0.9989, Lon 19.482 nm, Loff 19.443 nm
- M31 = neck7_M31: Le 19.278 nm, NFINe 0.9987, Lon 19.333 nm, Loff 19.288 nm
- M32 = neck7_M32: Le 18.552 nm, NFINe 2.9934, Lon 18.644 nm, Loff 18.568 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.06% (1644 against 1643 pW) | (CLK * !D * !RESETN * SETN * QN) | 318 pW at (!CLK * D * RESETN * SETN * QN) | 127 pW | pass |
| arcs | -0.16% (39.9 against 39.96 ps) | SETN>QN:preset rise_delay_ps at 80 ps, 0.72 fF | 2.6 ps at RESETN>QN:preset rise_delay_ps at 80 ps, 11.52 fF | 4.95 ps | pass |
| egl_on against sliced | leakage -1.13%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.07%, arcs -0.28% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 1733.97 | 2002.86 | 2002.19 | 1979.64 | 2003.10 | 2744.04 | -36.8% |
| (!CLK * !D * !RESETN * SETN * QN) | 1883.90 | 2146.28 | 2145.34 | 2123.88 | 2146.49 | 2813.01 | -33.0% |
| (!CLK * !D * RESETN * !SETN * !QN) | 1750.36 | 1996.71 | 1996.31 | 1976.35 | 1996.71 | 2634.43 | -33.6% |
| (!CLK * !D * RESETN * SETN * !QN) | 2219.20 | 2522.81 | 2522.56 | 2499.94 | 2522.85 | 3212.99 | -30.9% |
| (!CLK * !D * RESETN * SETN * QN) | 2016.09 | 2305.15 | 2305.13 | 2279.79 | 2305.23 | 3058.76 | -34.1% |
| (!CLK * D * !RESETN * !SETN * !QN) | 1926.82 | 2206.04 | 2205.41 | 2185.18 | 2206.14 | 2752.39 | -30.0% |
| (!CLK * D * !RESETN * SETN * QN) | 2236.82 | 2547.13 | 2546.75 | 2521.34 | 2547.33 | 3252.31 | -31.2% |
| (!CLK * D * RESETN * !SETN * !QN) | 1749.54 | 1982.72 | 1982.25 | 1966.01 | 1982.89 | 2355.50 | -25.7% |
| (!CLK * D * RESETN * SETN * !QN) | 1983.42 | 2268.33 | 2268.28 | 2247.26 | 2268.43 | 2791.36 | -28.9% |
| (!CLK * D * RESETN * SETN * QN) | 2222.02 | 2540.28 | 2540.13 | 2512.47 | 2540.40 | 3298.54 | -32.6% |
| (CLK * !D * !RESETN * !SETN * !QN) | 1499.79 | 1724.82 | 1724.52 | 1706.50 | 1724.87 | 2314.64 | -35.2% |
| (CLK * !D * !RESETN * SETN * QN) | 1463.01 | 1644.05 | 1643.04 | 1628.57 | 1644.20 | 2182.73 | -33.0% |
| (CLK * !D * RESETN * !SETN * !QN) | 2090.63 | 2343.57 | 2343.16 | 2326.47 | 2343.61 | 2779.50 | -24.8% |
| (CLK * !D * RESETN * SETN * !QN) | 2236.66 | 2524.91 | 2524.46 | 2504.22 | 2524.91 | 3049.35 | -26.7% |
| (CLK * !D * RESETN * SETN * QN) | 1639.23 | 1856.98 | 1856.19 | 1836.73 | 1857.10 | 2511.66 | -34.7% |
| (CLK * D * !RESETN * !SETN * !QN) | 1678.23 | 1916.77 | 1915.70 | 1897.85 | 1916.93 | 2647.58 | -36.6% |
| (CLK * D * !RESETN * SETN * QN) | 1641.25 | 1835.94 | 1835.32 | 1819.71 | 1836.29 | 2515.70 | -34.8% |
| (CLK * D * RESETN * !SETN * !QN) | 1827.16 | 2044.01 | 2042.92 | 2029.79 | 2044.27 | 2438.55 | -25.1% |
| (CLK * D * RESETN * SETN * !QN) | 1973.35 | 2225.24 | 2224.84 | 2207.52 | 2225.36 | 2708.31 | -27.1% |
| (CLK * D * RESETN * SETN * QN) | 1817.70 | 2048.94 | 2048.87 | 2027.98 | 2049.05 | 2844.63 | -36.1% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib: median 32.8% over 20 states (limit 25%). The leakage groups of DFFASRHQNx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
