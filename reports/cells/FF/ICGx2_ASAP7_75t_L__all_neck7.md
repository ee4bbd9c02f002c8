# ICGx2_ASAP7_75t_L__all_neck7 at FF

Run 20261221-155921-8d3835: `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt`

- M0 = neck7_M0: Le 18.977 nm, NFINe 1.9968, Lon 19.119 nm, Loff 18.988 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9972, Lon 18.890 nm, Loff 18.774 nm
- M2 = neck7_M2: Le 18.734 nm, NFINe 2.9959, Lon 18.856 nm, Loff 18.743 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9984, Lon 19.414 nm, Loff 19.369 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.232 nm
- M5 = neck7_M5: Le 18.739 nm, NFINe 0.9977, Lon 18.945 nm, Loff 18.754 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9986, Lon 18.852 nm, Loff 18.734 nm
- M7 = neck7_M7: Le 18.989 nm, NFINe 2.9949, Lon 19.141 nm, Loff 19.001 nm
- M8 = neck7_M8: Le 18.543 nm, NFINe 2.9949, Lon 18.694 nm, Loff 18.554 nm
- M9 = neck7_M9: Le 19.108 nm, NFINe 2.9971, Lon 19.194 nm, Loff 19.115 nm
- M10 = neck7_M10: Le 19.343 nm, NFINe 2.9978, Lon 19.409 nm, Loff 19.348 nm
- M11 = neck7_M11: Le 18.934 nm, NFINe 2.9971, Lon 19.019 nm, Loff 18.941 nm
- M12 = neck7_M12: Le 18.811 nm, NFINe 2.9953, Lon 18.949 nm, Loff 18.822 nm
- M13 = neck7_M13: Le 18.664 nm, NFINe 2.9961, Lon 18.779 nm, Loff 18.672 nm
- M14 = neck7_M14: Le 18.714 nm, NFINe 1.9948, Lon 18.847 nm, Loff 18.729 nm
- M15 = neck7_M15: Le 18.785 nm, NFINe 1.9945, Lon 18.927 nm, Loff 18.801 nm
- M16 = neck7_M16: Le 19.245 nm, NFINe 2.9967, Lon 19.303 nm, Loff 19.252 nm
- M17 = neck7_M17: Le 19.235 nm, NFINe 2.9968, Lon 19.290 nm, Loff 19.241 nm
- M18 = neck7_M18: Le 18.871 nm, NFINe 0.9980, Lon 18.973 nm, Loff 18.883 nm
- M19 = neck7_M19: Le 19.014 nm, NFINe 0.9979, Lon 19.121 nm, Loff 19.026 nm
- M20 = neck7_M20: Le 19.145 nm, NFINe 0.9988, Lon 19.205 nm, Loff 19.152 nm
- M21 = neck7_M21: Le 19.390 nm, NFINe 2.9981, Lon 19.423 nm, Loff 19.394 nm
- M22 = neck7_M22: Le 19.420 nm, NFINe 1.9986, Lon 19.457 nm, Loff 19.425 nm
- M23 = neck7_M23: Le 18.783 nm, NFINe 1.9943, Lon 18.928 nm, Loff 18.799 nm
- M24 = neck7_M24: Le 19.317 nm, NFINe 1.9984, Lon 19.359 nm, Loff 19.322 nm
- M25 = neck7_M25: Le 18.416 nm, NFINe 1.9944, Lon 18.559 nm, Loff 18.432 nm
- M26 = neck7_M26: Le 19.038 nm, NFINe 2.9915, Lon 19.186 nm, Loff 19.056 nm
- M27 = neck7_M27: Le 19.302 nm, NFINe 2.9964, Lon 19.364 nm, Loff 19.310 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.05% (1391 against 1391 pW) | (CLK * ENA * SE * GCLK) | 237 pW at (CLK * !ENA * !SE * GCLK) | 88.4 pW | pass |
| arcs | -0.61% (4.115 against 4.14 ps) | CLK>GCLK:combinational fall_slew_ps at 10 ps, 0.72 fF | 0.555 ps at CLK>GCLK:combinational fall_delay_ps at 80 ps, 11.52 fF | 2 ps | pass |
| egl_on against sliced | leakage -1.43%, arcs -0.07% | | | | not gated |
| egl_off against sliced | leakage +0.06%, arcs -0.89% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 1156.12 | 1311.58 | 1311.86 | 1293.06 | 1311.66 | 1782.62 | -35.1% |
| (!CLK * !ENA * SE * !GCLK) | 1257.43 | 1431.48 | 1431.18 | 1411.04 | 1431.47 | 2000.32 | -37.1% |
| (!CLK * ENA * !SE * !GCLK) | 1262.97 | 1440.88 | 1440.67 | 1420.15 | 1440.98 | 2009.11 | -37.1% |
| (!CLK * ENA * SE * !GCLK) | 1182.77 | 1339.31 | 1338.98 | 1321.03 | 1339.38 | 1897.93 | -37.7% |
| (CLK * !ENA * !SE * !GCLK) | 1259.16 | 1448.69 | 1448.65 | 1428.13 | 1448.75 | 1964.87 | -35.9% |
| (CLK * !ENA * !SE * GCLK) | 1529.75 | 1766.95 | 1767.00 | 1742.55 | 1766.98 | 2416.76 | -36.7% |
| (CLK * !ENA * SE * !GCLK) | 1235.98 | 1422.77 | 1422.66 | 1403.66 | 1422.82 | 1832.57 | -32.6% |
| (CLK * !ENA * SE * GCLK) | 1277.05 | 1483.69 | 1483.35 | 1462.78 | 1483.67 | 1906.11 | -33.0% |
| (CLK * ENA * !SE * !GCLK) | 1241.59 | 1432.18 | 1432.14 | 1412.88 | 1432.21 | 1841.36 | -32.6% |
| (CLK * ENA * !SE * GCLK) | 1282.72 | 1493.23 | 1492.99 | 1471.97 | 1493.17 | 1914.90 | -33.0% |
| (CLK * ENA * SE * !GCLK) | 1161.42 | 1330.61 | 1330.50 | 1313.65 | 1330.68 | 1730.19 | -32.9% |
| (CLK * ENA * SE * GCLK) | 1202.51 | 1391.50 | 1390.76 | 1372.68 | 1391.62 | 1803.73 | -33.3% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib: median 34.2% over 12 states (limit 25%). The leakage groups of ICGx2_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
