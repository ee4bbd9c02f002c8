# DHLx1_ASAP7_75t_SL__all_neck7 at TT

Run 20261221-162247-62e20d: `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt`

- M0 = neck7_M0: Le 19.003 nm, NFINe 1.9974, Lon 19.118 nm, Loff 19.014 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9977, Lon 18.890 nm, Loff 18.796 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9966, Lon 18.855 nm, Loff 18.764 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9987, Lon 19.414 nm, Loff 19.378 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9993, Lon 19.301 nm, Loff 19.245 nm
- M5 = neck7_M5: Le 18.777 nm, NFINe 0.9981, Lon 18.944 nm, Loff 18.791 nm
- M6 = neck7_M6: Le 18.747 nm, NFINe 0.9988, Lon 18.851 nm, Loff 18.756 nm
- M7 = neck7_M7: Le 19.017 nm, NFINe 2.9958, Lon 19.141 nm, Loff 19.028 nm
- M8 = neck7_M8: Le 18.508 nm, NFINe 1.9946, Lon 18.633 nm, Loff 18.529 nm
- M9 = neck7_M9: Le 19.092 nm, NFINe 1.9970, Lon 19.160 nm, Loff 19.103 nm
- M10 = neck7_M10: Le 19.354 nm, NFINe 2.9967, Lon 19.405 nm, Loff 19.363 nm
- M11 = neck7_M11: Le 18.949 nm, NFINe 2.9958, Lon 19.013 nm, Loff 18.960 nm
- M12 = neck7_M12: Le 18.812 nm, NFINe 0.9974, Lon 18.934 nm, Loff 18.832 nm
- M13 = neck7_M13: Le 18.640 nm, NFINe 0.9982, Lon 18.721 nm, Loff 18.653 nm
- M14 = neck7_M14: Le 18.789 nm, NFINe 0.9977, Lon 18.895 nm, Loff 18.806 nm
- M15 = neck7_M15: Le 18.909 nm, NFINe 2.9934, Lon 19.011 nm, Loff 18.927 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.358e+04 against 1.358e+04 pW) | (!CLK * !D * !Q) | 2.09e+03 pW at (CLK * !D * !Q) | 764 pW | pass |
| arcs | -0.24% (9.675 against 9.698 ps) | CLK>Q:rising_edge fall_slew_ps at 10 ps, 0.72 fF | 1.19 ps at CLK>Q:rising_edge rise_slew_ps at 40 ps, 11.52 fF | 3.96 ps | pass |
| egl_on against sliced | leakage -1.16%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.38% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 12016.22 | 13579.00 | 13577.81 | 13434.81 | 13579.36 | 17093.60 | -29.7% |
| (!CLK * !D * Q) | 13794.23 | 15626.27 | 15626.03 | 15472.97 | 15626.40 | 20367.30 | -32.3% |
| (!CLK * D * !Q) | 13832.25 | 15521.72 | 15521.50 | 15370.51 | 15521.73 | 20412.70 | -32.2% |
| (!CLK * D * Q) | 11017.29 | 12388.28 | 12387.45 | 12261.61 | 12388.97 | 16781.40 | -34.3% |
| (CLK * !D * !Q) | 13181.04 | 15276.19 | 15275.22 | 15097.31 | 15276.59 | 19210.10 | -31.4% |
| (CLK * D * Q) | 12766.01 | 14462.46 | 14461.77 | 14308.74 | 14462.97 | 19016.30 | -32.9% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib: median 32.3% over 6 states (limit 25%). The leakage groups of DHLx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
