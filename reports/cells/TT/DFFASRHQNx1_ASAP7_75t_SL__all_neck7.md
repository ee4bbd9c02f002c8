# DFFASRHQNx1_ASAP7_75t_SL__all_neck7 at TT

Run 20261221-162404-3d9ec9: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt`

- M0 = neck7_M0: Le 19.003 nm, NFINe 1.9974, Lon 19.118 nm, Loff 19.014 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9977, Lon 18.890 nm, Loff 18.796 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9966, Lon 18.855 nm, Loff 18.764 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9987, Lon 19.414 nm, Loff 19.378 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9993, Lon 19.301 nm, Loff 19.245 nm
- M5 = neck7_M5: Le 18.777 nm, NFINe 0.9981, Lon 18.944 nm, Loff 18.791 nm
- M6 = neck7_M6: Le 18.747 nm, NFINe 0.9988, Lon 18.851 nm, Loff 18.756 nm
- M7 = neck7_M7: Le 19.004 nm, NFINe 1.9971, Lon 19.131 nm, Loff 19.015 nm
- M8 = neck7_M8: Le 18.509 nm, NFINe 1.9969, Lon 18.643 nm, Loff 18.520 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9991, Lon 19.186 nm, Loff 19.114 nm
- M10 = neck7_M10: Le 19.364 nm, NFINe 1.9987, Lon 19.423 nm, Loff 19.369 nm
- M11 = neck7_M11: Le 18.954 nm, NFINe 1.9986, Lon 19.014 nm, Loff 18.960 nm
- M12 = neck7_M12: Le 18.822 nm, NFINe 1.9975, Lon 18.933 nm, Loff 18.832 nm
- M13 = neck7_M13: Le 18.716 nm, NFINe 1.9979, Lon 18.806 nm, Loff 18.724 nm
- M14 = neck7_M14: Le 18.737 nm, NFINe 1.9974, Lon 18.854 nm, Loff 18.748 nm
- M15 = neck7_M15: Le 18.910 nm, NFINe 2.9963, Lon 19.020 nm, Loff 18.920 nm
- M16 = neck7_M16: Le 19.235 nm, NFINe 1.9979, Lon 19.284 nm, Loff 19.243 nm
- M17 = neck7_M17: Le 19.198 nm, NFINe 1.9979, Lon 19.248 nm, Loff 19.207 nm
- M18 = neck7_M18: Le 18.850 nm, NFINe 2.9946, Lon 18.933 nm, Loff 18.864 nm
- M19 = neck7_M19: Le 19.063 nm, NFINe 2.9950, Lon 19.140 nm, Loff 19.077 nm
- M20 = neck7_M20: Le 19.231 nm, NFINe 1.9983, Lon 19.270 nm, Loff 19.238 nm
- M21 = neck7_M21: Le 19.409 nm, NFINe 1.9989, Lon 19.435 nm, Loff 19.413 nm
- M22 = neck7_M22: Le 19.426 nm, NFINe 1.9987, Lon 19.456 nm, Loff 19.432 nm
- M23 = neck7_M23: Le 18.730 nm, NFINe 0.9972, Lon 18.860 nm, Loff 18.752 nm
- M24 = neck7_M24: Le 19.300 nm, NFINe 0.9991, Lon 19.341 nm, Loff 19.307 nm
- M25 = neck7_M25: Le 18.440 nm, NFINe 1.9949, Lon 18.557 nm, Loff 18.460 nm
- M26 = neck7_M26: Le 19.093 nm, NFINe 1.9952, Lon 19.206 nm, Loff 19.113 nm
- M27 = neck7_M27: Le 19.239 nm, NFINe 0.9987, Lon 19.301 nm, Loff 19.250 nm
- M28 = neck7_M28: Le 19.179 nm, NFINe 0.9992, Lon 19.216 nm, Loff 19.185 nm
- M29 = neck7_M29: Le 18.925 nm, NFINe 0.9985, Lon 18.997 nm, Loff 18.938 nm
- M30 = neck7_M30: Le 19.436 nm, NFINe 0.9990, Lon 19.483 nm, Loff 19.444 nm
- M31 = neck7_M31: Le 19.280 nm, NFINe 0.9988, Lon 19.335 nm, Loff 19.290 nm
- M32 = neck7_M32: Le 18.555 nm, NFINe 2.9940, Lon 18.646 nm, Loff 18.570 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.02% (1.654e+04 against 1.654e+04 pW) | (CLK * !D * !RESETN * SETN * QN) | 3.1e+03 pW at (!CLK * D * RESETN * SETN * QN) | 1.29e+03 pW | pass |
| arcs | -0.19% (13.94 against 13.97 ps) | SETN>QN:preset rise_slew_ps at 10 ps, 0.72 fF | 2.07 ps at RESETN>QN:preset rise_delay_ps at 80 ps, 11.52 fF | 4.03 ps | pass |
| egl_on against sliced | leakage -1.04%, arcs -0.06% | | | | not gated |
| egl_off against sliced | leakage +0.03%, arcs -0.35% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 17482.90 | 20075.32 | 20073.23 | 19864.09 | 20075.60 | 27546.90 | -36.5% |
| (!CLK * !D * !RESETN * SETN * QN) | 19153.59 | 21720.06 | 21717.04 | 21510.19 | 21720.82 | 28456.50 | -32.7% |
| (!CLK * !D * RESETN * !SETN * !QN) | 17735.58 | 20147.88 | 20145.95 | 19958.15 | 20148.29 | 26576.70 | -33.3% |
| (!CLK * !D * RESETN * SETN * !QN) | 22759.22 | 25763.69 | 25762.26 | 25546.11 | 25763.92 | 32732.30 | -30.5% |
| (!CLK * !D * RESETN * SETN * QN) | 20500.09 | 23309.73 | 23307.38 | 23074.49 | 23310.45 | 30904.60 | -33.7% |
| (!CLK * D * !RESETN * !SETN * !QN) | 19700.47 | 22469.67 | 22467.50 | 22270.70 | 22470.40 | 28005.10 | -29.7% |
| (!CLK * D * !RESETN * SETN * QN) | 22868.12 | 25920.10 | 25917.07 | 25677.54 | 25921.07 | 33044.10 | -30.8% |
| (!CLK * D * RESETN * !SETN * !QN) | 17944.96 | 20301.27 | 20298.42 | 20136.67 | 20302.35 | 24096.40 | -25.5% |
| (!CLK * D * RESETN * SETN * !QN) | 20329.11 | 23159.14 | 23158.08 | 22957.10 | 23159.71 | 28443.70 | -28.5% |
| (!CLK * D * RESETN * SETN * QN) | 22676.20 | 25779.99 | 25778.02 | 25522.20 | 25781.03 | 33419.00 | -32.1% |
| (CLK * !D * !RESETN * !SETN * !QN) | 15147.65 | 17333.94 | 17330.90 | 17166.06 | 17334.54 | 23308.10 | -35.0% |
| (CLK * !D * !RESETN * SETN * QN) | 14780.08 | 16543.05 | 16539.56 | 16399.35 | 16544.41 | 22009.70 | -32.8% |
| (CLK * !D * RESETN * !SETN * !QN) | 21619.94 | 24172.88 | 24170.37 | 24003.10 | 24173.45 | 28632.90 | -24.5% |
| (CLK * !D * RESETN * SETN * !QN) | 23119.52 | 25999.27 | 25998.16 | 25799.17 | 25999.42 | 31354.80 | -26.3% |
| (CLK * !D * RESETN * SETN * QN) | 16576.12 | 18673.20 | 18670.51 | 18489.73 | 18674.38 | 25285.40 | -34.4% |
| (CLK * D * !RESETN * !SETN * !QN) | 16956.99 | 19268.34 | 19266.37 | 19093.75 | 19268.79 | 26611.80 | -36.3% |
| (CLK * D * !RESETN * SETN * QN) | 16590.15 | 18478.35 | 18475.87 | 18327.73 | 18479.42 | 25315.00 | -34.5% |
| (CLK * D * RESETN * !SETN * !QN) | 18848.67 | 21031.82 | 21028.55 | 20891.44 | 21033.26 | 25059.50 | -24.8% |
| (CLK * D * RESETN * SETN * !QN) | 20344.49 | 22853.09 | 22851.01 | 22682.75 | 22854.26 | 27772.90 | -26.7% |
| (CLK * D * RESETN * SETN * QN) | 18386.24 | 20608.70 | 20607.54 | 20418.30 | 20609.52 | 28591.10 | -35.7% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib: median 32.4% over 20 states (limit 25%). The leakage groups of DFFASRHQNx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
