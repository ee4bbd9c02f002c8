# DFFASRHQNx1_ASAP7_75t_L__all_neck7 at SS

Run 20261221-160953-460aa4: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt`

- M0 = neck7_M0: Le 19.013 nm, NFINe 1.9972, Lon 19.114 nm, Loff 19.026 nm
- M1 = neck7_M1: Le 18.795 nm, NFINe 1.9974, Lon 18.886 nm, Loff 18.807 nm
- M2 = neck7_M2: Le 18.764 nm, NFINe 2.9963, Lon 18.851 nm, Loff 18.775 nm
- M3 = neck7_M3: Le 19.377 nm, NFINe 2.9985, Lon 19.412 nm, Loff 19.382 nm
- M4 = neck7_M4: Le 19.245 nm, NFINe 0.9992, Lon 19.299 nm, Loff 19.252 nm
- M5 = neck7_M5: Le 18.791 nm, NFINe 0.9979, Lon 18.938 nm, Loff 18.810 nm
- M6 = neck7_M6: Le 18.756 nm, NFINe 0.9987, Lon 18.847 nm, Loff 18.768 nm
- M7 = neck7_M7: Le 19.015 nm, NFINe 1.9969, Lon 19.126 nm, Loff 19.029 nm
- M8 = neck7_M8: Le 18.520 nm, NFINe 1.9967, Lon 18.638 nm, Loff 18.535 nm
- M9 = neck7_M9: Le 19.113 nm, NFINe 0.9990, Lon 19.183 nm, Loff 19.122 nm
- M10 = neck7_M10: Le 19.369 nm, NFINe 1.9985, Lon 19.421 nm, Loff 19.376 nm
- M11 = neck7_M11: Le 18.959 nm, NFINe 1.9985, Lon 19.012 nm, Loff 18.966 nm
- M12 = neck7_M12: Le 18.831 nm, NFINe 1.9972, Lon 18.929 nm, Loff 18.844 nm
- M13 = neck7_M13: Le 18.723 nm, NFINe 1.9978, Lon 18.803 nm, Loff 18.733 nm
- M14 = neck7_M14: Le 18.747 nm, NFINe 1.9971, Lon 18.849 nm, Loff 18.760 nm
- M15 = neck7_M15: Le 18.919 nm, NFINe 2.9959, Lon 19.016 nm, Loff 18.932 nm
- M16 = neck7_M16: Le 19.241 nm, NFINe 1.9978, Lon 19.281 nm, Loff 19.253 nm
- M17 = neck7_M17: Le 19.205 nm, NFINe 1.9978, Lon 19.245 nm, Loff 19.217 nm
- M18 = neck7_M18: Le 18.862 nm, NFINe 2.9945, Lon 18.928 nm, Loff 18.882 nm
- M19 = neck7_M19: Le 19.074 nm, NFINe 2.9949, Lon 19.135 nm, Loff 19.093 nm
- M20 = neck7_M20: Le 19.237 nm, NFINe 1.9983, Lon 19.268 nm, Loff 19.246 nm
- M21 = neck7_M21: Le 19.412 nm, NFINe 1.9988, Lon 19.434 nm, Loff 19.419 nm
- M22 = neck7_M22: Le 19.430 nm, NFINe 1.9987, Lon 19.454 nm, Loff 19.438 nm
- M23 = neck7_M23: Le 18.749 nm, NFINe 0.9971, Lon 18.851 nm, Loff 18.780 nm
- M24 = neck7_M24: Le 19.305 nm, NFINe 0.9991, Lon 19.338 nm, Loff 19.316 nm
- M25 = neck7_M25: Le 18.457 nm, NFINe 1.9948, Lon 18.549 nm, Loff 18.484 nm
- M26 = neck7_M26: Le 19.110 nm, NFINe 1.9951, Lon 19.199 nm, Loff 19.137 nm
- M27 = neck7_M27: Le 19.247 nm, NFINe 0.9986, Lon 19.297 nm, Loff 19.263 nm
- M28 = neck7_M28: Le 19.184 nm, NFINe 0.9992, Lon 19.214 nm, Loff 19.193 nm
- M29 = neck7_M29: Le 18.935 nm, NFINe 0.9984, Lon 18.992 nm, Loff 18.953 nm
- M30 = neck7_M30: Le 19.443 nm, NFINe 0.9990, Lon 19.480 nm, Loff 19.454 nm
- M31 = neck7_M31: Le 19.288 nm, NFINe 0.9988, Lon 19.331 nm, Loff 19.301 nm
- M32 = neck7_M32: Le 18.568 nm, NFINe 2.9939, Lon 18.640 nm, Loff 18.589 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.646e+04 against 1.646e+04 pW) | (CLK * !D * !RESETN * !SETN * !QN) | 2.42e+03 pW at (!CLK * D * !RESETN * SETN * QN) | 1.36e+03 pW | pass |
| arcs | -0.13% (44.97 against 45.03 ps) | SETN>QN:preset rise_delay_ps at 5 ps, 0.72 fF | 4.4 ps at CLK>QN:rising_edge rise_slew_ps at 10 ps, 11.52 fF | 7.25 ps | pass |
| egl_on against sliced | leakage -0.61%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.22% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 16407.48 | 18288.48 | 18287.03 | 18175.38 | 18288.66 | 23350.40 | -29.7% |
| (!CLK * !D * !RESETN * SETN * QN) | 19876.70 | 21856.43 | 21854.66 | 21740.29 | 21857.18 | 26692.40 | -25.5% |
| (!CLK * !D * RESETN * !SETN * !QN) | 18122.52 | 19982.55 | 19981.69 | 19878.41 | 19982.91 | 24528.00 | -26.1% |
| (!CLK * !D * RESETN * SETN * !QN) | 24755.92 | 27152.76 | 27152.07 | 27030.68 | 27152.97 | 32304.20 | -23.4% |
| (!CLK * !D * RESETN * SETN * QN) | 20808.29 | 22926.48 | 22925.39 | 22798.12 | 22927.21 | 28288.50 | -26.4% |
| (!CLK * D * !RESETN * !SETN * !QN) | 21774.48 | 24020.44 | 24019.18 | 23908.25 | 24021.00 | 28166.80 | -22.7% |
| (!CLK * D * !RESETN * SETN * QN) | 24769.13 | 27185.60 | 27184.24 | 27050.52 | 27186.55 | 32444.10 | -23.7% |
| (!CLK * D * RESETN * !SETN * !QN) | 21545.52 | 23602.58 | 23600.96 | 23505.54 | 23603.42 | 26765.70 | -19.5% |
| (!CLK * D * RESETN * SETN * !QN) | 23178.61 | 25505.61 | 25505.14 | 25391.17 | 25506.22 | 29568.00 | -21.6% |
| (!CLK * D * RESETN * SETN * QN) | 24066.56 | 26476.03 | 26475.08 | 26334.01 | 26477.08 | 31999.10 | -24.8% |
| (CLK * !D * !RESETN * !SETN * !QN) | 14814.10 | 16457.88 | 16455.61 | 16366.57 | 16458.50 | 20628.40 | -28.2% |
| (CLK * !D * !RESETN * SETN * QN) | 15452.06 | 16823.26 | 16821.18 | 16741.60 | 16824.39 | 20830.10 | -25.8% |
| (CLK * !D * RESETN * !SETN * !QN) | 26176.27 | 28380.04 | 28378.51 | 28280.25 | 28380.55 | 32209.90 | -18.7% |
| (CLK * !D * RESETN * SETN * !QN) | 27232.46 | 29626.87 | 29626.19 | 29512.68 | 29627.12 | 34019.40 | -20.0% |
| (CLK * !D * RESETN * SETN * QN) | 16681.14 | 18240.21 | 18238.90 | 18139.48 | 18241.22 | 22939.90 | -27.3% |
| (CLK * D * !RESETN * !SETN * !QN) | 16049.97 | 17761.26 | 17760.15 | 17666.67 | 17761.52 | 22751.60 | -29.5% |
| (CLK * D * !RESETN * SETN * QN) | 16688.84 | 18127.46 | 18126.19 | 18042.82 | 18128.56 | 22955.10 | -27.3% |
| (CLK * D * RESETN * !SETN * !QN) | 22989.15 | 24900.09 | 24898.50 | 24816.64 | 24901.70 | 28349.40 | -18.9% |
| (CLK * D * RESETN * SETN * !QN) | 24041.44 | 26141.82 | 26140.76 | 26044.08 | 26143.23 | 30150.90 | -20.3% |
| (CLK * D * RESETN * SETN * QN) | 17918.20 | 19544.76 | 19544.23 | 19441.04 | 19545.64 | 25065.40 | -28.5% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib: median 25.2% over 20 states (limit 25%). The leakage groups of DFFASRHQNx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
