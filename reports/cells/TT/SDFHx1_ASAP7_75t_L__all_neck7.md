# SDFHx1_ASAP7_75t_L__all_neck7 at TT

Run 20261221-155256-542c76: `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt`

- M0 = neck7_M0: Le 18.994 nm, NFINe 1.9971, Lon 19.117 nm, Loff 19.005 nm
- M1 = neck7_M1: Le 18.779 nm, NFINe 1.9974, Lon 18.889 nm, Loff 18.788 nm
- M2 = neck7_M2: Le 18.748 nm, NFINe 2.9962, Lon 18.854 nm, Loff 18.757 nm
- M3 = neck7_M3: Le 19.371 nm, NFINe 2.9985, Lon 19.413 nm, Loff 19.375 nm
- M4 = neck7_M4: Le 19.287 nm, NFINe 2.9981, Lon 19.341 nm, Loff 19.292 nm
- M5 = neck7_M5: Le 18.901 nm, NFINe 2.9951, Lon 19.036 nm, Loff 18.913 nm
- M6 = neck7_M6: Le 18.820 nm, NFINe 2.9963, Lon 18.922 nm, Loff 18.828 nm
- M7 = neck7_M7: Le 18.910 nm, NFINe 0.9981, Lon 19.071 nm, Loff 18.924 nm
- M8 = neck7_M8: Le 18.508 nm, NFINe 0.9981, Lon 18.664 nm, Loff 18.521 nm
- M9 = neck7_M9: Le 19.100 nm, NFINe 0.9990, Lon 19.185 nm, Loff 19.108 nm
- M10 = neck7_M10: Le 19.290 nm, NFINe 0.9991, Lon 19.366 nm, Loff 19.297 nm
- M11 = neck7_M11: Le 18.848 nm, NFINe 0.9990, Lon 18.931 nm, Loff 18.855 nm
- M12 = neck7_M12: Le 18.802 nm, NFINe 0.9983, Lon 18.942 nm, Loff 18.814 nm
- M13 = neck7_M13: Le 18.633 nm, NFINe 0.9989, Lon 18.727 nm, Loff 18.641 nm
- M14 = neck7_M14: Le 18.780 nm, NFINe 0.9985, Lon 18.903 nm, Loff 18.790 nm
- M15 = neck7_M15: Le 18.901 nm, NFINe 2.9958, Lon 19.019 nm, Loff 18.911 nm
- M16 = neck7_M16: Le 19.233 nm, NFINe 1.9977, Lon 19.282 nm, Loff 19.242 nm
- M17 = neck7_M17: Le 19.197 nm, NFINe 1.9977, Lon 19.246 nm, Loff 19.206 nm
- M18 = neck7_M18: Le 18.847 nm, NFINe 2.9940, Lon 18.931 nm, Loff 18.862 nm
- M19 = neck7_M19: Le 19.061 nm, NFINe 2.9945, Lon 19.138 nm, Loff 19.075 nm
- M20 = neck7_M20: Le 19.236 nm, NFINe 2.9971, Lon 19.277 nm, Loff 19.243 nm
- M21 = neck7_M21: Le 19.394 nm, NFINe 2.9981, Lon 19.421 nm, Loff 19.399 nm
- M22 = neck7_M22: Le 19.436 nm, NFINe 2.9980, Lon 19.464 nm, Loff 19.441 nm
- M23 = neck7_M23: Le 18.725 nm, NFINe 0.9969, Lon 18.856 nm, Loff 18.749 nm
- M24 = neck7_M24: Le 19.298 nm, NFINe 0.9990, Lon 19.340 nm, Loff 19.306 nm
- M25 = neck7_M25: Le 18.468 nm, NFINe 0.9973, Lon 18.580 nm, Loff 18.488 nm
- M26 = neck7_M26: Le 18.946 nm, NFINe 0.9963, Lon 19.103 nm, Loff 18.975 nm
- M27 = neck7_M27: Le 19.236 nm, NFINe 0.9985, Lon 19.299 nm, Loff 19.248 nm
- M28 = neck7_M28: Le 19.177 nm, NFINe 0.9991, Lon 19.215 nm, Loff 19.184 nm
- M29 = neck7_M29: Le 18.923 nm, NFINe 0.9983, Lon 18.995 nm, Loff 18.936 nm
- M30 = neck7_M30: Le 19.434 nm, NFINe 0.9989, Lon 19.482 nm, Loff 19.443 nm
- M31 = neck7_M31: Le 19.402 nm, NFINe 2.9968, Lon 19.448 nm, Loff 19.411 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.10% (1570 against 1569 pW) | (CLK * !D * SE * !SI * QN) | 261 pW at (!CLK * !D * !SE * SI * !QN) | 119 pW | pass |
| arcs | -0.18% (16.12 against 16.15 ps) | CLK>QN:rising_edge fall_slew_ps at 80 ps, 0.72 fF | 1.73 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 4.47 ps | pass |
| egl_on against sliced | leakage -1.22%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.11%, arcs -0.41% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 1945.03 | 2171.74 | 2171.83 | 2151.31 | 2171.75 | 2912.97 | -33.2% |
| (!CLK * !D * !SE * !SI * QN) | 1624.40 | 1838.24 | 1837.50 | 1819.20 | 1838.22 | 2611.15 | -37.8% |
| (!CLK * !D * !SE * SI * !QN) | 2109.98 | 2370.90 | 2370.79 | 2347.57 | 2370.92 | 3219.66 | -34.5% |
| (!CLK * !D * !SE * SI * QN) | 1789.31 | 2037.23 | 2037.02 | 2015.45 | 2037.38 | 2917.84 | -38.7% |
| (!CLK * !D * SE * !SI * !QN) | 1976.34 | 2205.24 | 2204.29 | 2183.55 | 2205.44 | 2901.41 | -31.9% |
| (!CLK * !D * SE * !SI * QN) | 1655.64 | 1871.70 | 1872.12 | 1851.38 | 1871.77 | 2599.59 | -36.3% |
| (!CLK * !D * SE * SI * !QN) | 2066.06 | 2281.26 | 2281.20 | 2265.24 | 2281.36 | 2793.89 | -26.1% |
| (!CLK * !D * SE * SI * QN) | 2187.02 | 2441.81 | 2441.72 | 2420.57 | 2441.89 | 3153.56 | -30.6% |
| (!CLK * D * !SE * !SI * !QN) | 2025.79 | 2243.97 | 2243.84 | 2226.75 | 2244.07 | 2793.66 | -27.5% |
| (!CLK * D * !SE * !SI * QN) | 2146.76 | 2404.52 | 2404.41 | 2382.09 | 2404.61 | 3153.33 | -31.9% |
| (!CLK * D * !SE * SI * !QN) | 2021.69 | 2238.99 | 2238.86 | 2221.84 | 2239.10 | 2787.62 | -27.5% |
| (!CLK * D * !SE * SI * QN) | 2142.64 | 2399.52 | 2399.42 | 2377.17 | 2399.63 | 3147.29 | -31.9% |
| (!CLK * D * SE * !SI * !QN) | 2141.14 | 2385.05 | 2384.75 | 2362.23 | 2385.22 | 3208.12 | -33.3% |
| (!CLK * D * SE * !SI * QN) | 1820.59 | 2051.47 | 2051.37 | 2030.18 | 2051.53 | 2906.30 | -37.4% |
| (!CLK * D * SE * SI * !QN) | 2066.99 | 2282.16 | 2282.09 | 2266.13 | 2282.25 | 2795.30 | -26.1% |
| (!CLK * D * SE * SI * QN) | 2187.94 | 2442.70 | 2442.63 | 2421.47 | 2442.78 | 3154.97 | -30.7% |
| (CLK * !D * !SE * !SI * !QN) | 1708.51 | 1882.11 | 1882.01 | 1869.65 | 1882.18 | 2371.60 | -28.0% |
| (CLK * !D * !SE * !SI * QN) | 1345.05 | 1546.00 | 1545.86 | 1528.01 | 1546.09 | 2158.74 | -37.7% |
| (CLK * !D * !SE * SI * !QN) | 1709.46 | 1882.94 | 1882.85 | 1870.49 | 1883.10 | 2373.05 | -28.0% |
| (CLK * !D * !SE * SI * QN) | 1365.17 | 1570.51 | 1569.73 | 1551.88 | 1570.41 | 2195.59 | -37.8% |
| (CLK * !D * SE * !SI * !QN) | 1739.83 | 1905.77 | 1905.63 | 1894.24 | 1905.79 | 2360.04 | -26.3% |
| (CLK * !D * SE * !SI * QN) | 1376.37 | 1570.39 | 1568.82 | 1553.19 | 1570.48 | 2147.18 | -35.9% |
| (CLK * !D * SE * SI * !QN) | 1539.52 | 1689.79 | 1689.60 | 1679.07 | 1689.95 | 2097.01 | -26.6% |
| (CLK * !D * SE * SI * QN) | 1527.41 | 1753.41 | 1753.39 | 1733.34 | 1753.44 | 2430.99 | -37.2% |
| (CLK * D * !SE * !SI * !QN) | 1507.65 | 1665.24 | 1665.10 | 1653.56 | 1665.43 | 2108.07 | -28.5% |
| (CLK * D * !SE * !SI * QN) | 1496.14 | 1729.77 | 1729.74 | 1708.60 | 1729.80 | 2442.55 | -38.7% |
| (CLK * D * !SE * SI * !QN) | 1508.92 | 1666.53 | 1666.36 | 1654.75 | 1666.60 | 2109.79 | -28.5% |
| (CLK * D * !SE * SI * QN) | 1497.10 | 1730.68 | 1730.66 | 1709.52 | 1730.71 | 2444.01 | -38.7% |
| (CLK * D * SE * !SI * !QN) | 1740.78 | 1906.81 | 1906.56 | 1895.23 | 1906.84 | 2361.49 | -26.3% |
| (CLK * D * SE * !SI * QN) | 1396.46 | 1593.25 | 1592.84 | 1575.93 | 1593.30 | 2184.04 | -36.1% |
| (CLK * D * SE * SI * !QN) | 1540.51 | 1690.72 | 1690.36 | 1680.00 | 1690.85 | 2098.47 | -26.6% |
| (CLK * D * SE * SI * QN) | 1528.38 | 1754.35 | 1754.33 | 1734.28 | 1754.38 | 2432.45 | -37.2% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib: median 31.9% over 32 states (limit 25%). The leakage groups of SDFHx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
