# DHLx1_ASAP7_75t_R__all_neck7 at SS

Run 20261221-090111-c4223b: `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- M0 = neck7_M0: Le 19.004 nm, NFINe 1.9963, Lon 19.111 nm, Loff 19.020 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9967, Lon 18.883 nm, Loff 18.801 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9952, Lon 18.849 nm, Loff 18.770 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9981, Lon 19.411 nm, Loff 19.380 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9990, Lon 19.298 nm, Loff 19.249 nm
- M5 = neck7_M5: Le 18.778 nm, NFINe 0.9973, Lon 18.934 nm, Loff 18.800 nm
- M6 = neck7_M6: Le 18.748 nm, NFINe 0.9983, Lon 18.845 nm, Loff 18.762 nm
- M7 = neck7_M7: Le 19.017 nm, NFINe 2.9941, Lon 19.133 nm, Loff 19.035 nm
- M8 = neck7_M8: Le 18.521 nm, NFINe 1.9938, Lon 18.621 nm, Loff 18.553 nm
- M9 = neck7_M9: Le 19.099 nm, NFINe 1.9966, Lon 19.154 nm, Loff 19.117 nm
- M10 = neck7_M10: Le 19.359 nm, NFINe 2.9963, Lon 19.400 nm, Loff 19.373 nm
- M11 = neck7_M11: Le 18.956 nm, NFINe 2.9953, Lon 19.007 nm, Loff 18.973 nm
- M12 = neck7_M12: Le 18.825 nm, NFINe 0.9970, Lon 18.922 nm, Loff 18.857 nm
- M13 = neck7_M13: Le 18.648 nm, NFINe 0.9980, Lon 18.713 nm, Loff 18.669 nm
- M14 = neck7_M14: Le 18.800 nm, NFINe 0.9974, Lon 18.885 nm, Loff 18.828 nm
- M15 = neck7_M15: Le 18.920 nm, NFINe 2.9925, Lon 19.002 nm, Loff 18.947 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (2186 against 2186 pW) | (!CLK * !D * !Q) | 250 pW at (CLK * !D * !Q) | 117 pW | pass |
| arcs | -0.13% (38.97 against 39.02 ps) | D>Q:combinational fall_delay_ps at 5 ps, 0.72 fF | 4.31 ps at CLK>Q:rising_edge rise_slew_ps at 10 ps, 11.52 fF | 8.52 ps | pass |
| egl_on against sliced | leakage -0.63%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.24% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 1992.19 | 2186.19 | 2185.90 | 2174.02 | 2186.24 | 2553.15 | -22.0% |
| (!CLK * !D * Q) | 2143.19 | 2359.40 | 2359.39 | 2347.03 | 2359.42 | 2819.23 | -24.0% |
| (!CLK * D * !Q) | 2149.17 | 2352.52 | 2352.51 | 2339.90 | 2352.53 | 2827.27 | -24.0% |
| (!CLK * D * Q) | 1646.91 | 1803.14 | 1803.10 | 1793.03 | 1803.28 | 2217.78 | -25.7% |
| (CLK * !D * !Q) | 2092.78 | 2342.91 | 2342.74 | 2327.88 | 2343.00 | 2727.79 | -23.3% |
| (CLK * D * Q) | 1964.52 | 2160.13 | 2160.10 | 2147.60 | 2160.23 | 2601.16 | -24.5% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 24.0% over 6 states (limit 25%). DHLx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
