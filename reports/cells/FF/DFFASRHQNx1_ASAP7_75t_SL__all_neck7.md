# DFFASRHQNx1_ASAP7_75t_SL__all_neck7 at FF

Run 20261221-163224-9e943c: `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt`

- M0 = neck7_M0: Le 18.988 nm, NFINe 1.9971, Lon 19.119 nm, Loff 18.998 nm
- M1 = neck7_M1: Le 18.774 nm, NFINe 1.9974, Lon 18.891 nm, Loff 18.783 nm
- M2 = neck7_M2: Le 18.743 nm, NFINe 2.9962, Lon 18.856 nm, Loff 18.752 nm
- M3 = neck7_M3: Le 19.369 nm, NFINe 2.9985, Lon 19.414 nm, Loff 19.373 nm
- M4 = neck7_M4: Le 19.232 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.755 nm, NFINe 0.9978, Lon 18.946 nm, Loff 18.769 nm
- M6 = neck7_M6: Le 18.734 nm, NFINe 0.9987, Lon 18.853 nm, Loff 18.743 nm
- M7 = neck7_M7: Le 18.988 nm, NFINe 1.9968, Lon 19.132 nm, Loff 18.999 nm
- M8 = neck7_M8: Le 18.492 nm, NFINe 1.9966, Lon 18.644 nm, Loff 18.503 nm
- M9 = neck7_M9: Le 19.097 nm, NFINe 0.9990, Lon 19.187 nm, Loff 19.104 nm
- M10 = neck7_M10: Le 19.356 nm, NFINe 1.9985, Lon 19.423 nm, Loff 19.362 nm
- M11 = neck7_M11: Le 18.947 nm, NFINe 1.9985, Lon 19.015 nm, Loff 18.952 nm
- M12 = neck7_M12: Le 18.808 nm, NFINe 1.9972, Lon 18.934 nm, Loff 18.817 nm
- M13 = neck7_M13: Le 18.705 nm, NFINe 1.9977, Lon 18.807 nm, Loff 18.712 nm
- M14 = neck7_M14: Le 18.723 nm, NFINe 1.9970, Lon 18.855 nm, Loff 18.733 nm
- M15 = neck7_M15: Le 18.896 nm, NFINe 2.9958, Lon 19.021 nm, Loff 18.905 nm
- M16 = neck7_M16: Le 19.226 nm, NFINe 1.9979, Lon 19.286 nm, Loff 19.233 nm
- M17 = neck7_M17: Le 19.190 nm, NFINe 1.9979, Lon 19.250 nm, Loff 19.197 nm
- M18 = neck7_M18: Le 18.835 nm, NFINe 2.9946, Lon 18.937 nm, Loff 18.846 nm
- M19 = neck7_M19: Le 19.050 nm, NFINe 2.9950, Lon 19.144 nm, Loff 19.060 nm
- M20 = neck7_M20: Le 19.224 nm, NFINe 1.9983, Lon 19.272 nm, Loff 19.230 nm
- M21 = neck7_M21: Le 19.404 nm, NFINe 1.9989, Lon 19.437 nm, Loff 19.408 nm
- M22 = neck7_M22: Le 19.421 nm, NFINe 1.9987, Lon 19.457 nm, Loff 19.425 nm
- M23 = neck7_M23: Le 18.706 nm, NFINe 0.9972, Lon 18.866 nm, Loff 18.723 nm
- M24 = neck7_M24: Le 19.292 nm, NFINe 0.9991, Lon 19.343 nm, Loff 19.298 nm
- M25 = neck7_M25: Le 18.420 nm, NFINe 1.9949, Lon 18.563 nm, Loff 18.434 nm
- M26 = neck7_M26: Le 19.072 nm, NFINe 1.9951, Lon 19.211 nm, Loff 19.087 nm
- M27 = neck7_M27: Le 19.227 nm, NFINe 0.9986, Lon 19.304 nm, Loff 19.236 nm
- M28 = neck7_M28: Le 19.172 nm, NFINe 0.9992, Lon 19.218 nm, Loff 19.177 nm
- M29 = neck7_M29: Le 18.913 nm, NFINe 0.9984, Lon 19.000 nm, Loff 18.922 nm
- M30 = neck7_M30: Le 19.428 nm, NFINe 0.9990, Lon 19.485 nm, Loff 19.434 nm
- M31 = neck7_M31: Le 19.270 nm, NFINe 0.9988, Lon 19.337 nm, Loff 19.278 nm
- M32 = neck7_M32: Le 18.539 nm, NFINe 2.9940, Lon 18.650 nm, Loff 18.551 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.04% (1.112e+04 against 1.112e+04 pW) | (CLK * !D * !RESETN * !SETN * !QN) | 2.34e+03 pW at (!CLK * D * RESETN * SETN * QN) | 796 pW | pass |
| arcs | -0.22% (11.86 against 11.89 ps) | CLK>QN:rising_edge rise_slew_ps at 10 ps, 0.72 fF | 1.4 ps at RESETN>QN:preset rise_delay_ps at 40 ps, 11.52 fF | 2.95 ps | pass |
| egl_on against sliced | leakage -1.51%, arcs -0.09% | | | | not gated |
| egl_off against sliced | leakage +0.05%, arcs -0.36% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !RESETN * !SETN * !QN) | 11187.49 | 13210.96 | 13208.83 | 13009.26 | 13211.48 | 18615.70 | -39.9% |
| (!CLK * !D * !RESETN * SETN * QN) | 11605.00 | 13542.57 | 13539.37 | 13345.24 | 13543.12 | 18356.40 | -36.8% |
| (!CLK * !D * RESETN * !SETN * !QN) | 10858.56 | 12686.43 | 12684.45 | 12507.03 | 12686.81 | 17309.80 | -37.3% |
| (!CLK * !D * RESETN * SETN * !QN) | 13440.88 | 15681.97 | 15680.70 | 15477.39 | 15682.34 | 20675.60 | -35.0% |
| (!CLK * !D * RESETN * SETN * QN) | 12593.76 | 14746.03 | 14743.48 | 14523.20 | 14746.52 | 20214.00 | -37.7% |
| (!CLK * D * !RESETN * !SETN * !QN) | 11507.90 | 13548.77 | 13546.66 | 13362.84 | 13549.36 | 17476.30 | -34.2% |
| (!CLK * D * !RESETN * SETN * QN) | 13520.47 | 15795.80 | 15793.11 | 15568.39 | 15796.51 | 20876.00 | -35.2% |
| (!CLK * D * RESETN * !SETN * !QN) | 9884.72 | 11542.01 | 11538.83 | 11391.57 | 11542.89 | 14132.60 | -30.1% |
| (!CLK * D * RESETN * SETN * !QN) | 11649.19 | 13724.18 | 13723.06 | 13535.08 | 13724.58 | 17461.30 | -33.3% |
| (!CLK * D * RESETN * SETN * QN) | 13572.75 | 15914.57 | 15912.46 | 15671.63 | 15915.23 | 21381.10 | -36.5% |
| (CLK * !D * !RESETN * !SETN * !QN) | 9451.45 | 11122.31 | 11118.11 | 10963.88 | 11122.83 | 15363.20 | -38.5% |
| (CLK * !D * !RESETN * SETN * QN) | 8877.19 | 10190.14 | 10186.47 | 10058.59 | 10191.25 | 14020.80 | -36.7% |
| (CLK * !D * RESETN * !SETN * !QN) | 11855.74 | 13671.37 | 13668.73 | 13515.07 | 13671.75 | 16734.70 | -29.2% |
| (CLK * !D * RESETN * SETN * !QN) | 12941.50 | 15040.34 | 15039.30 | 14853.58 | 15040.52 | 18766.10 | -31.0% |
| (CLK * !D * RESETN * SETN * QN) | 10207.46 | 11818.56 | 11815.67 | 11646.33 | 11819.28 | 16531.80 | -38.3% |
| (CLK * D * !RESETN * !SETN * !QN) | 10794.41 | 12580.02 | 12577.78 | 12414.12 | 12580.39 | 17902.30 | -39.7% |
| (CLK * D * !RESETN * SETN * QN) | 10220.39 | 11648.16 | 11645.00 | 11509.00 | 11648.83 | 16560.50 | -38.3% |
| (CLK * D * RESETN * !SETN * !QN) | 10267.60 | 11801.76 | 11798.38 | 11674.61 | 11802.77 | 14544.30 | -29.4% |
| (CLK * D * RESETN * SETN * !QN) | 11352.18 | 13169.09 | 13167.23 | 13011.33 | 13169.93 | 16572.60 | -31.5% |
| (CLK * D * RESETN * SETN * QN) | 11550.61 | 13276.35 | 13275.30 | 13096.79 | 13276.84 | 19071.60 | -39.4% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib: median 36.6% over 20 states (limit 25%). The leakage groups of DFFASRHQNx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
