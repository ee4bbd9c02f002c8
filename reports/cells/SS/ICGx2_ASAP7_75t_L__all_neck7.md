# ICGx2_ASAP7_75t_L__all_neck7 at SS

Run 20261221-160849-0ca111: `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt`

- M0 = neck7_M0: Le 19.013 nm, NFINe 1.9972, Lon 19.114 nm, Loff 19.026 nm
- M1 = neck7_M1: Le 18.795 nm, NFINe 1.9974, Lon 18.886 nm, Loff 18.807 nm
- M2 = neck7_M2: Le 18.764 nm, NFINe 2.9963, Lon 18.851 nm, Loff 18.775 nm
- M3 = neck7_M3: Le 19.377 nm, NFINe 2.9985, Lon 19.412 nm, Loff 19.382 nm
- M4 = neck7_M4: Le 19.245 nm, NFINe 0.9992, Lon 19.299 nm, Loff 19.252 nm
- M5 = neck7_M5: Le 18.791 nm, NFINe 0.9979, Lon 18.938 nm, Loff 18.810 nm
- M6 = neck7_M6: Le 18.756 nm, NFINe 0.9987, Lon 18.847 nm, Loff 18.768 nm
- M7 = neck7_M7: Le 19.027 nm, NFINe 2.9954, Lon 19.136 nm, Loff 19.041 nm
- M8 = neck7_M8: Le 18.580 nm, NFINe 2.9954, Lon 18.689 nm, Loff 18.594 nm
- M9 = neck7_M9: Le 19.129 nm, NFINe 2.9974, Lon 19.191 nm, Loff 19.137 nm
- M10 = neck7_M10: Le 19.359 nm, NFINe 2.9980, Lon 19.407 nm, Loff 19.365 nm
- M11 = neck7_M11: Le 18.955 nm, NFINe 2.9974, Lon 19.016 nm, Loff 18.963 nm
- M12 = neck7_M12: Le 18.845 nm, NFINe 2.9958, Lon 18.944 nm, Loff 18.858 nm
- M13 = neck7_M13: Le 18.692 nm, NFINe 2.9965, Lon 18.775 nm, Loff 18.702 nm
- M14 = neck7_M14: Le 18.752 nm, NFINe 1.9952, Lon 18.838 nm, Loff 18.778 nm
- M15 = neck7_M15: Le 18.826 nm, NFINe 1.9949, Lon 18.917 nm, Loff 18.854 nm
- M16 = neck7_M16: Le 19.261 nm, NFINe 2.9969, Lon 19.299 nm, Loff 19.273 nm
- M17 = neck7_M17: Le 19.250 nm, NFINe 2.9970, Lon 19.286 nm, Loff 19.261 nm
- M18 = neck7_M18: Le 18.900 nm, NFINe 0.9982, Lon 18.967 nm, Loff 18.920 nm
- M19 = neck7_M19: Le 19.045 nm, NFINe 0.9981, Lon 19.114 nm, Loff 19.066 nm
- M20 = neck7_M20: Le 19.162 nm, NFINe 0.9989, Lon 19.201 nm, Loff 19.174 nm
- M21 = neck7_M21: Le 19.399 nm, NFINe 2.9982, Lon 19.420 nm, Loff 19.406 nm
- M22 = neck7_M22: Le 19.430 nm, NFINe 1.9987, Lon 19.454 nm, Loff 19.438 nm
- M23 = neck7_M23: Le 18.825 nm, NFINe 1.9948, Lon 18.919 nm, Loff 18.853 nm
- M24 = neck7_M24: Le 19.329 nm, NFINe 1.9985, Lon 19.356 nm, Loff 19.337 nm
- M25 = neck7_M25: Le 18.457 nm, NFINe 1.9948, Lon 18.549 nm, Loff 18.484 nm
- M26 = neck7_M26: Le 19.082 nm, NFINe 2.9922, Lon 19.176 nm, Loff 19.111 nm
- M27 = neck7_M27: Le 19.320 nm, NFINe 2.9967, Lon 19.360 nm, Loff 19.332 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.00% (2.377e+04 against 2.377e+04 pW) | (!CLK * ENA * SE * !GCLK) | 2.78e+03 pW at (CLK * !ENA * !SE * GCLK) | 1.66e+03 pW | pass |
| arcs | -0.14% (11.75 against 11.77 ps) | CLK>GCLK:combinational rise_slew_ps at 80 ps, 0.72 fF | 1.17 ps at CLK>GCLK:combinational rise_slew_ps at 5 ps, 11.52 fF | 3.54 ps | pass |
| egl_on against sliced | leakage -0.53%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.22% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 23286.77 | 25167.36 | 25166.52 | 25038.99 | 25168.30 | 31193.80 | -25.3% |
| (!CLK * !ENA * SE * !GCLK) | 23996.86 | 26045.35 | 26044.55 | 25906.27 | 26045.87 | 32779.90 | -26.8% |
| (!CLK * ENA * !SE * !GCLK) | 24086.96 | 26183.30 | 26182.75 | 26043.52 | 26183.50 | 32900.20 | -26.8% |
| (!CLK * ENA * SE * !GCLK) | 21961.71 | 23768.90 | 23767.76 | 23645.41 | 23770.09 | 30326.00 | -27.6% |
| (CLK * !ENA * !SE * !GCLK) | 26748.87 | 28959.18 | 28958.39 | 28822.36 | 28959.95 | 35502.70 | -24.7% |
| (CLK * !ENA * !SE * GCLK) | 30419.34 | 33196.65 | 33196.54 | 33038.60 | 33196.65 | 41037.10 | -25.9% |
| (CLK * !ENA * SE * !GCLK) | 30530.88 | 33007.55 | 33006.80 | 32868.50 | 33008.10 | 38683.70 | -21.1% |
| (CLK * !ENA * SE * GCLK) | 29759.78 | 32485.61 | 32484.70 | 32337.96 | 32486.17 | 38197.90 | -22.1% |
| (CLK * ENA * !SE * !GCLK) | 30620.92 | 33145.39 | 33145.00 | 33005.68 | 33145.64 | 38804.00 | -21.1% |
| (CLK * ENA * !SE * GCLK) | 29849.73 | 32623.51 | 32622.76 | 32475.22 | 32623.72 | 38318.20 | -22.1% |
| (CLK * ENA * SE * !GCLK) | 28496.70 | 30732.28 | 30731.34 | 30608.95 | 30733.47 | 36231.70 | -21.3% |
| (CLK * ENA * SE * GCLK) | 27725.30 | 30210.01 | 30208.78 | 30078.18 | 30211.22 | 35745.40 | -22.4% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib: median 23.5% over 12 states (limit 25%). ICGx2_ASAP7_75t_L and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
