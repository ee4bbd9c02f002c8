# ICGx2_ASAP7_75t_L__all_neck7 at TT

Run 20261221-154739-334090: `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt`

- M0 = neck7_M0: Le 18.994 nm, NFINe 1.9971, Lon 19.117 nm, Loff 19.005 nm
- M1 = neck7_M1: Le 18.779 nm, NFINe 1.9974, Lon 18.889 nm, Loff 18.788 nm
- M2 = neck7_M2: Le 18.748 nm, NFINe 2.9962, Lon 18.854 nm, Loff 18.757 nm
- M3 = neck7_M3: Le 19.371 nm, NFINe 2.9985, Lon 19.413 nm, Loff 19.375 nm
- M4 = neck7_M4: Le 19.235 nm, NFINe 0.9992, Lon 19.301 nm, Loff 19.241 nm
- M5 = neck7_M5: Le 18.763 nm, NFINe 0.9978, Lon 18.942 nm, Loff 18.778 nm
- M6 = neck7_M6: Le 18.739 nm, NFINe 0.9987, Lon 18.850 nm, Loff 18.749 nm
- M7 = neck7_M7: Le 19.007 nm, NFINe 2.9952, Lon 19.139 nm, Loff 19.018 nm
- M8 = neck7_M8: Le 18.560 nm, NFINe 2.9952, Lon 18.692 nm, Loff 18.571 nm
- M9 = neck7_M9: Le 19.118 nm, NFINe 2.9973, Lon 19.193 nm, Loff 19.124 nm
- M10 = neck7_M10: Le 19.350 nm, NFINe 2.9979, Lon 19.408 nm, Loff 19.355 nm
- M11 = neck7_M11: Le 18.944 nm, NFINe 2.9973, Lon 19.018 nm, Loff 18.950 nm
- M12 = neck7_M12: Le 18.827 nm, NFINe 2.9957, Lon 18.947 nm, Loff 18.838 nm
- M13 = neck7_M13: Le 18.677 nm, NFINe 2.9963, Lon 18.778 nm, Loff 18.685 nm
- M14 = neck7_M14: Le 18.733 nm, NFINe 1.9948, Lon 18.842 nm, Loff 18.753 nm
- M15 = neck7_M15: Le 18.806 nm, NFINe 1.9945, Lon 18.922 nm, Loff 18.826 nm
- M16 = neck7_M16: Le 19.253 nm, NFINe 2.9967, Lon 19.301 nm, Loff 19.262 nm
- M17 = neck7_M17: Le 19.242 nm, NFINe 2.9968, Lon 19.288 nm, Loff 19.251 nm
- M18 = neck7_M18: Le 18.886 nm, NFINe 0.9980, Lon 18.970 nm, Loff 18.901 nm
- M19 = neck7_M19: Le 19.029 nm, NFINe 0.9979, Lon 19.117 nm, Loff 19.045 nm
- M20 = neck7_M20: Le 19.153 nm, NFINe 0.9988, Lon 19.203 nm, Loff 19.162 nm
- M21 = neck7_M21: Le 19.394 nm, NFINe 2.9981, Lon 19.421 nm, Loff 19.399 nm
- M22 = neck7_M22: Le 19.425 nm, NFINe 1.9986, Lon 19.455 nm, Loff 19.431 nm
- M23 = neck7_M23: Le 18.804 nm, NFINe 1.9943, Lon 18.923 nm, Loff 18.825 nm
- M24 = neck7_M24: Le 19.323 nm, NFINe 1.9984, Lon 19.357 nm, Loff 19.329 nm
- M25 = neck7_M25: Le 18.436 nm, NFINe 1.9944, Lon 18.554 nm, Loff 18.457 nm
- M26 = neck7_M26: Le 19.060 nm, NFINe 2.9915, Lon 19.180 nm, Loff 19.082 nm
- M27 = neck7_M27: Le 19.311 nm, NFINe 2.9964, Lon 19.362 nm, Loff 19.320 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.02% (2441 against 2442 pW) | (!CLK * !ENA * !SE * !GCLK) | 378 pW at (CLK * !ENA * !SE * GCLK) | 164 pW | pass |
| arcs | -0.20% (9.741 against 9.761 ps) | CLK>GCLK:combinational fall_slew_ps at 80 ps, 1.44 fF | 0.718 ps at CLK>GCLK:combinational fall_delay_ps at 80 ps, 11.52 fF | 2 ps | pass |
| egl_on against sliced | leakage -1.02%, arcs -0.06% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.32% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 2188.69 | 2441.21 | 2441.64 | 2416.64 | 2441.44 | 3252.40 | -32.7% |
| (!CLK * !ENA * SE * !GCLK) | 2346.02 | 2625.11 | 2624.83 | 2598.48 | 2625.20 | 3578.49 | -34.4% |
| (!CLK * ENA * !SE * !GCLK) | 2355.83 | 2640.84 | 2640.54 | 2614.06 | 2640.96 | 3592.64 | -34.4% |
| (!CLK * ENA * SE * !GCLK) | 2180.26 | 2430.06 | 2429.71 | 2406.07 | 2430.26 | 3365.33 | -35.2% |
| (CLK * !ENA * !SE * !GCLK) | 2454.52 | 2757.39 | 2757.32 | 2730.69 | 2757.49 | 3636.89 | -32.5% |
| (CLK * !ENA * !SE * GCLK) | 2901.73 | 3280.18 | 3280.18 | 3248.82 | 3280.20 | 4371.85 | -33.6% |
| (CLK * !ENA * SE * !GCLK) | 2576.88 | 2887.32 | 2887.18 | 2862.05 | 2887.38 | 3594.09 | -28.3% |
| (CLK * !ENA * SE * GCLK) | 2582.15 | 2924.96 | 2924.67 | 2897.48 | 2924.97 | 3654.80 | -29.3% |
| (CLK * ENA * !SE * !GCLK) | 2586.70 | 2903.06 | 2903.03 | 2877.63 | 2903.11 | 3608.24 | -28.3% |
| (CLK * ENA * !SE * GCLK) | 2592.05 | 2940.72 | 2940.83 | 2913.00 | 2940.73 | 3668.95 | -29.4% |
| (CLK * ENA * SE * !GCLK) | 2411.13 | 2692.23 | 2692.08 | 2669.74 | 2692.37 | 3380.96 | -28.7% |
| (CLK * ENA * SE * GCLK) | 2416.49 | 2729.96 | 2729.79 | 2705.12 | 2729.95 | 3441.67 | -29.8% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib: median 31.1% over 12 states (limit 25%). The leakage groups of ICGx2_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
