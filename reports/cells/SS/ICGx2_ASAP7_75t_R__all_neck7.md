# ICGx2_ASAP7_75t_R__all_neck7 at SS

Run 20261221-090142-b1a841: `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- M0 = neck7_M0: Le 19.004 nm, NFINe 1.9963, Lon 19.111 nm, Loff 19.020 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9967, Lon 18.883 nm, Loff 18.801 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9952, Lon 18.849 nm, Loff 18.770 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9981, Lon 19.411 nm, Loff 19.380 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9990, Lon 19.298 nm, Loff 19.249 nm
- M5 = neck7_M5: Le 18.778 nm, NFINe 0.9973, Lon 18.934 nm, Loff 18.800 nm
- M6 = neck7_M6: Le 18.748 nm, NFINe 0.9983, Lon 18.845 nm, Loff 18.762 nm
- M7 = neck7_M7: Le 19.017 nm, NFINe 2.9941, Lon 19.133 nm, Loff 19.035 nm
- M8 = neck7_M8: Le 18.570 nm, NFINe 2.9940, Lon 18.686 nm, Loff 18.587 nm
- M9 = neck7_M9: Le 19.123 nm, NFINe 2.9966, Lon 19.189 nm, Loff 19.133 nm
- M10 = neck7_M10: Le 19.355 nm, NFINe 2.9974, Lon 19.406 nm, Loff 19.362 nm
- M11 = neck7_M11: Le 18.950 nm, NFINe 2.9967, Lon 19.014 nm, Loff 18.959 nm
- M12 = neck7_M12: Le 18.837 nm, NFINe 2.9946, Lon 18.941 nm, Loff 18.852 nm
- M13 = neck7_M13: Le 18.684 nm, NFINe 2.9954, Lon 18.773 nm, Loff 18.697 nm
- M14 = neck7_M14: Le 18.749 nm, NFINe 1.9947, Lon 18.835 nm, Loff 18.777 nm
- M15 = neck7_M15: Le 18.822 nm, NFINe 1.9944, Lon 18.914 nm, Loff 18.852 nm
- M16 = neck7_M16: Le 19.260 nm, NFINe 2.9966, Lon 19.297 nm, Loff 19.272 nm
- M17 = neck7_M17: Le 19.249 nm, NFINe 2.9967, Lon 19.285 nm, Loff 19.261 nm
- M18 = neck7_M18: Le 18.898 nm, NFINe 0.9980, Lon 18.964 nm, Loff 18.919 nm
- M19 = neck7_M19: Le 19.042 nm, NFINe 0.9979, Lon 19.111 nm, Loff 19.065 nm
- M20 = neck7_M20: Le 19.160 nm, NFINe 0.9988, Lon 19.199 nm, Loff 19.173 nm
- M21 = neck7_M21: Le 19.398 nm, NFINe 2.9980, Lon 19.420 nm, Loff 19.405 nm
- M22 = neck7_M22: Le 19.429 nm, NFINe 1.9986, Lon 19.453 nm, Loff 19.437 nm
- M23 = neck7_M23: Le 18.821 nm, NFINe 1.9942, Lon 18.915 nm, Loff 18.852 nm
- M24 = neck7_M24: Le 19.328 nm, NFINe 1.9983, Lon 19.355 nm, Loff 19.337 nm
- M25 = neck7_M25: Le 18.453 nm, NFINe 1.9942, Lon 18.546 nm, Loff 18.483 nm
- M26 = neck7_M26: Le 19.078 nm, NFINe 2.9913, Lon 19.173 nm, Loff 19.109 nm
- M27 = neck7_M27: Le 19.318 nm, NFINe 2.9963, Lon 19.358 nm, Loff 19.332 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (3464 against 3464 pW) | (!CLK * ENA * SE * !GCLK) | 422 pW at (CLK * ENA * !SE * GCLK) | 246 pW | pass |
| arcs | -0.18% (9.298 against 9.314 ps) | CLK>GCLK:combinational fall_slew_ps at 10 ps, 0.72 fF | 1.63 ps at CLK>GCLK:combinational rise_slew_ps at 5 ps, 11.52 fF | 4.37 ps | pass |
| egl_on against sliced | leakage -0.54%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.32% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 3443.53 | 3723.62 | 3723.78 | 3704.77 | 3723.67 | 4546.56 | -24.3% |
| (!CLK * !ENA * SE * !GCLK) | 3513.27 | 3818.62 | 3818.42 | 3798.01 | 3818.62 | 4730.23 | -25.7% |
| (!CLK * ENA * !SE * !GCLK) | 3527.86 | 3840.71 | 3840.71 | 3820.07 | 3840.81 | 4749.51 | -25.7% |
| (!CLK * ENA * SE * !GCLK) | 3197.09 | 3464.42 | 3464.13 | 3446.29 | 3464.62 | 4348.72 | -26.5% |
| (CLK * !ENA * !SE * !GCLK) | 3964.05 | 4292.11 | 4292.05 | 4271.99 | 4292.27 | 5194.06 | -23.7% |
| (CLK * !ENA * !SE * GCLK) | 4479.83 | 4893.97 | 4893.99 | 4870.75 | 4894.00 | 5960.65 | -24.8% |
| (CLK * !ENA * SE * !GCLK) | 4626.24 | 5002.56 | 5002.51 | 4981.84 | 5002.66 | 5812.92 | -20.4% |
| (CLK * !ENA * SE * GCLK) | 4488.75 | 4902.77 | 4902.59 | 4880.77 | 4902.90 | 5703.82 | -21.3% |
| (CLK * ENA * !SE * !GCLK) | 4640.82 | 5024.67 | 5024.71 | 5003.85 | 5024.73 | 5832.19 | -20.4% |
| (CLK * ENA * !SE * GCLK) | 4503.34 | 4924.92 | 4924.91 | 4902.88 | 4924.96 | 5723.09 | -21.3% |
| (CLK * ENA * SE * !GCLK) | 4310.08 | 4648.40 | 4648.34 | 4630.10 | 4648.63 | 5431.45 | -20.6% |
| (CLK * ENA * SE * GCLK) | 4172.54 | 4548.64 | 4548.60 | 4529.12 | 4548.88 | 5322.34 | -21.6% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 22.6% over 12 states (limit 25%). ICGx2_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
