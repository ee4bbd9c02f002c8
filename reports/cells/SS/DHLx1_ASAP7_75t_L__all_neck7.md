# DHLx1_ASAP7_75t_L__all_neck7 at SS

Run 20261221-160828-84486f: `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt`

- M0 = neck7_M0: Le 19.013 nm, NFINe 1.9972, Lon 19.114 nm, Loff 19.026 nm
- M1 = neck7_M1: Le 18.795 nm, NFINe 1.9974, Lon 18.886 nm, Loff 18.807 nm
- M2 = neck7_M2: Le 18.764 nm, NFINe 2.9963, Lon 18.851 nm, Loff 18.775 nm
- M3 = neck7_M3: Le 19.377 nm, NFINe 2.9985, Lon 19.412 nm, Loff 19.382 nm
- M4 = neck7_M4: Le 19.245 nm, NFINe 0.9992, Lon 19.299 nm, Loff 19.252 nm
- M5 = neck7_M5: Le 18.791 nm, NFINe 0.9979, Lon 18.938 nm, Loff 18.810 nm
- M6 = neck7_M6: Le 18.756 nm, NFINe 0.9987, Lon 18.847 nm, Loff 18.768 nm
- M7 = neck7_M7: Le 19.027 nm, NFINe 2.9954, Lon 19.136 nm, Loff 19.041 nm
- M8 = neck7_M8: Le 18.526 nm, NFINe 1.9944, Lon 18.625 nm, Loff 18.555 nm
- M9 = neck7_M9: Le 19.101 nm, NFINe 1.9970, Lon 19.156 nm, Loff 19.118 nm
- M10 = neck7_M10: Le 19.361 nm, NFINe 2.9967, Lon 19.401 nm, Loff 19.374 nm
- M11 = neck7_M11: Le 18.958 nm, NFINe 2.9957, Lon 19.009 nm, Loff 18.973 nm
- M12 = neck7_M12: Le 18.830 nm, NFINe 0.9973, Lon 18.926 nm, Loff 18.859 nm
- M13 = neck7_M13: Le 18.651 nm, NFINe 0.9982, Lon 18.716 nm, Loff 18.670 nm
- M14 = neck7_M14: Le 18.804 nm, NFINe 0.9976, Lon 18.888 nm, Loff 18.829 nm
- M15 = neck7_M15: Le 18.924 nm, NFINe 2.9932, Lon 19.005 nm, Loff 18.949 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.454e+04 against 1.454e+04 pW) | (!CLK * !D * !Q) | 1.65e+03 pW at (CLK * !D * !Q) | 786 pW | pass |
| arcs | -0.15% (15.47 against 15.49 ps) | D>Q:combinational fall_slew_ps at 10 ps, 0.72 fF | 3.12 ps at CLK>Q:rising_edge rise_slew_ps at 20 ps, 11.52 fF | 6.91 ps | pass |
| egl_on against sliced | leakage -0.64%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.26% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 13271.44 | 14544.88 | 14544.10 | 14462.90 | 14545.15 | 17207.60 | -22.9% |
| (!CLK * !D * Q) | 14470.71 | 15903.50 | 15903.42 | 15819.41 | 15903.63 | 19290.80 | -25.0% |
| (!CLK * D * !Q) | 14516.41 | 15858.56 | 15858.45 | 15773.51 | 15858.59 | 19349.00 | -25.0% |
| (!CLK * D * Q) | 11277.07 | 12327.99 | 12327.59 | 12258.70 | 12328.73 | 15417.60 | -26.9% |
| (CLK * !D * !Q) | 14063.44 | 15714.58 | 15713.79 | 15613.68 | 15714.74 | 18561.20 | -24.2% |
| (CLK * D * Q) | 13308.93 | 14613.79 | 14613.39 | 14528.78 | 14614.29 | 17863.80 | -25.5% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib: median 25.0% over 6 states (limit 25%). DHLx1_ASAP7_75t_L and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
