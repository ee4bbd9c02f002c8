# ICGx2_ASAP7_75t_SL__all_neck7 at FF

Run 20261221-163132-49dec4: `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt`

- M0 = neck7_M0: Le 18.988 nm, NFINe 1.9971, Lon 19.119 nm, Loff 18.998 nm
- M1 = neck7_M1: Le 18.774 nm, NFINe 1.9974, Lon 18.891 nm, Loff 18.783 nm
- M2 = neck7_M2: Le 18.743 nm, NFINe 2.9962, Lon 18.856 nm, Loff 18.752 nm
- M3 = neck7_M3: Le 19.369 nm, NFINe 2.9985, Lon 19.414 nm, Loff 19.373 nm
- M4 = neck7_M4: Le 19.232 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.755 nm, NFINe 0.9978, Lon 18.946 nm, Loff 18.769 nm
- M6 = neck7_M6: Le 18.734 nm, NFINe 0.9987, Lon 18.853 nm, Loff 18.743 nm
- M7 = neck7_M7: Le 19.001 nm, NFINe 2.9952, Lon 19.142 nm, Loff 19.012 nm
- M8 = neck7_M8: Le 18.554 nm, NFINe 2.9952, Lon 18.695 nm, Loff 18.564 nm
- M9 = neck7_M9: Le 19.114 nm, NFINe 2.9973, Lon 19.194 nm, Loff 19.121 nm
- M10 = neck7_M10: Le 19.348 nm, NFINe 2.9979, Lon 19.409 nm, Loff 19.353 nm
- M11 = neck7_M11: Le 18.941 nm, NFINe 2.9973, Lon 19.019 nm, Loff 18.947 nm
- M12 = neck7_M12: Le 18.822 nm, NFINe 2.9957, Lon 18.949 nm, Loff 18.831 nm
- M13 = neck7_M13: Le 18.672 nm, NFINe 2.9964, Lon 18.780 nm, Loff 18.680 nm
- M14 = neck7_M14: Le 18.717 nm, NFINe 1.9953, Lon 18.850 nm, Loff 18.732 nm
- M15 = neck7_M15: Le 18.789 nm, NFINe 1.9950, Lon 18.930 nm, Loff 18.804 nm
- M16 = neck7_M16: Le 19.246 nm, NFINe 2.9969, Lon 19.304 nm, Loff 19.253 nm
- M17 = neck7_M17: Le 19.236 nm, NFINe 2.9971, Lon 19.291 nm, Loff 19.242 nm
- M18 = neck7_M18: Le 18.874 nm, NFINe 0.9982, Lon 18.976 nm, Loff 18.885 nm
- M19 = neck7_M19: Le 19.017 nm, NFINe 0.9981, Lon 19.123 nm, Loff 19.028 nm
- M20 = neck7_M20: Le 19.146 nm, NFINe 0.9989, Lon 19.206 nm, Loff 19.153 nm
- M21 = neck7_M21: Le 19.391 nm, NFINe 2.9983, Lon 19.423 nm, Loff 19.394 nm
- M22 = neck7_M22: Le 19.421 nm, NFINe 1.9987, Lon 19.457 nm, Loff 19.425 nm
- M23 = neck7_M23: Le 18.787 nm, NFINe 1.9948, Lon 18.932 nm, Loff 18.802 nm
- M24 = neck7_M24: Le 19.318 nm, NFINe 1.9985, Lon 19.360 nm, Loff 19.323 nm
- M25 = neck7_M25: Le 18.420 nm, NFINe 1.9949, Lon 18.563 nm, Loff 18.434 nm
- M26 = neck7_M26: Le 19.042 nm, NFINe 2.9922, Lon 19.189 nm, Loff 19.058 nm
- M27 = neck7_M27: Le 19.304 nm, NFINe 2.9967, Lon 19.366 nm, Loff 19.311 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.559e+04 against 1.559e+04 pW) | (!CLK * ENA * SE * !GCLK) | 2.83e+03 pW at (CLK * !ENA * !SE * GCLK) | 1.05e+03 pW | pass |
| arcs | +0.25% (5.345 against 5.332 ps) | CLK>GCLK:combinational rise_slew_ps at 20 ps, 0.72 fF | 0.471 ps at CLK>GCLK:combinational fall_delay_ps at 80 ps, 11.52 fF | 2 ps | pass |
| egl_on against sliced | leakage -1.40%, arcs -0.07% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.26% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 13364.24 | 15218.71 | 15217.88 | 15004.60 | 15219.63 | 21031.50 | -36.5% |
| (!CLK * !ENA * SE * !GCLK) | 14727.33 | 16807.90 | 16806.02 | 16572.58 | 16808.35 | 23751.00 | -38.0% |
| (!CLK * ENA * !SE * !GCLK) | 14796.88 | 16926.01 | 16924.61 | 16688.30 | 16926.21 | 23862.10 | -38.0% |
| (!CLK * ENA * SE * !GCLK) | 13737.98 | 15594.38 | 15592.29 | 15386.67 | 15595.13 | 22401.70 | -38.7% |
| (CLK * !ENA * !SE * !GCLK) | 15029.98 | 17282.21 | 17280.74 | 17048.53 | 17282.66 | 23633.20 | -36.4% |
| (CLK * !ENA * !SE * GCLK) | 18087.71 | 20917.71 | 20917.55 | 20641.41 | 20917.74 | 28874.20 | -37.4% |
| (CLK * !ENA * SE * !GCLK) | 15223.91 | 17504.92 | 17503.12 | 17277.36 | 17505.28 | 22593.70 | -32.6% |
| (CLK * !ENA * SE * GCLK) | 15345.72 | 17862.27 | 17860.67 | 17616.13 | 17863.00 | 23093.00 | -33.5% |
| (CLK * ENA * !SE * !GCLK) | 15293.39 | 17622.94 | 17621.88 | 17392.96 | 17623.13 | 22704.80 | -32.6% |
| (CLK * ENA * !SE * GCLK) | 15415.19 | 17980.41 | 17978.59 | 17731.82 | 17980.75 | 23204.10 | -33.6% |
| (CLK * ENA * SE * !GCLK) | 14234.83 | 16291.69 | 16289.84 | 16091.72 | 16292.32 | 21245.00 | -33.0% |
| (CLK * ENA * SE * GCLK) | 14356.53 | 16649.01 | 16647.13 | 16430.50 | 16649.85 | 21744.20 | -34.0% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib: median 35.2% over 12 states (limit 25%). The leakage groups of ICGx2_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
