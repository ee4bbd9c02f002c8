# DFFLQNx2_ASAP7_75t_L__all_neck7 at SS

Run 20261221-160751-4082f5: `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt`

- M0 = neck7_M0: Le 19.013 nm, NFINe 1.9972, Lon 19.114 nm, Loff 19.026 nm
- M1 = neck7_M1: Le 18.795 nm, NFINe 1.9974, Lon 18.886 nm, Loff 18.807 nm
- M2 = neck7_M2: Le 18.764 nm, NFINe 2.9963, Lon 18.851 nm, Loff 18.775 nm
- M3 = neck7_M3: Le 19.377 nm, NFINe 2.9985, Lon 19.412 nm, Loff 19.382 nm
- M4 = neck7_M4: Le 19.245 nm, NFINe 0.9992, Lon 19.299 nm, Loff 19.252 nm
- M5 = neck7_M5: Le 18.791 nm, NFINe 0.9979, Lon 18.938 nm, Loff 18.810 nm
- M6 = neck7_M6: Le 18.756 nm, NFINe 0.9987, Lon 18.847 nm, Loff 18.768 nm
- M7 = neck7_M7: Le 18.935 nm, NFINe 0.9981, Lon 19.067 nm, Loff 18.952 nm
- M8 = neck7_M8: Le 18.532 nm, NFINe 0.9982, Lon 18.660 nm, Loff 18.548 nm
- M9 = neck7_M9: Le 19.113 nm, NFINe 0.9990, Lon 19.183 nm, Loff 19.122 nm
- M10 = neck7_M10: Le 19.302 nm, NFINe 0.9991, Lon 19.364 nm, Loff 19.310 nm
- M11 = neck7_M11: Le 18.955 nm, NFINe 2.9974, Lon 19.016 nm, Loff 18.963 nm
- M12 = neck7_M12: Le 18.845 nm, NFINe 2.9958, Lon 18.944 nm, Loff 18.858 nm
- M13 = neck7_M13: Le 18.727 nm, NFINe 1.9963, Lon 18.794 nm, Loff 18.747 nm
- M14 = neck7_M14: Le 18.752 nm, NFINe 1.9952, Lon 18.838 nm, Loff 18.778 nm
- M15 = neck7_M15: Le 18.924 nm, NFINe 2.9932, Lon 19.005 nm, Loff 18.949 nm
- M16 = neck7_M16: Le 19.261 nm, NFINe 2.9969, Lon 19.299 nm, Loff 19.273 nm
- M17 = neck7_M17: Le 19.220 nm, NFINe 0.9990, Lon 19.256 nm, Loff 19.231 nm
- M18 = neck7_M18: Le 18.900 nm, NFINe 0.9982, Lon 18.967 nm, Loff 18.920 nm
- M19 = neck7_M19: Le 19.045 nm, NFINe 0.9981, Lon 19.114 nm, Loff 19.066 nm
- M20 = neck7_M20: Le 19.162 nm, NFINe 0.9989, Lon 19.201 nm, Loff 19.174 nm
- M21 = neck7_M21: Le 19.396 nm, NFINe 0.9994, Lon 19.419 nm, Loff 19.403 nm
- M22 = neck7_M22: Le 19.449 nm, NFINe 0.9994, Lon 19.470 nm, Loff 19.455 nm
- M23 = neck7_M23: Le 18.749 nm, NFINe 0.9971, Lon 18.851 nm, Loff 18.780 nm
- M24 = neck7_M24: Le 19.341 nm, NFINe 2.9979, Lon 19.367 nm, Loff 19.349 nm
- M25 = neck7_M25: Le 18.478 nm, NFINe 2.9924, Lon 18.567 nm, Loff 18.504 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.00% (2.375e+04 against 2.375e+04 pW) | (!CLK * D * !QN) | 2.56e+03 pW at (CLK * !D * !QN) | 1.33e+03 pW | pass |
| arcs | -0.14% (27.5 against 27.54 ps) | CLK>QN:falling_edge fall_slew_ps at 10 ps, 0.72 fF | 3.29 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 5.82 ps | pass |
| egl_on against sliced | leakage -0.65%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.24% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 24748.19 | 27163.59 | 27163.18 | 27040.84 | 27163.71 | 30611.70 | -19.2% |
| (!CLK * !D * QN) | 13602.78 | 15022.63 | 15022.10 | 14923.85 | 15023.04 | 19989.80 | -32.0% |
| (!CLK * D * !QN) | 21559.30 | 23753.82 | 23752.79 | 23639.26 | 23755.22 | 26747.80 | -19.4% |
| (!CLK * D * QN) | 14840.85 | 16328.62 | 16328.47 | 16226.67 | 16328.76 | 22117.40 | -32.9% |
| (CLK * !D * !QN) | 24090.83 | 26648.58 | 26647.76 | 26512.36 | 26648.72 | 31184.60 | -22.7% |
| (CLK * !D * QN) | 15417.32 | 17079.48 | 17078.83 | 16977.70 | 17079.64 | 22579.50 | -31.7% |
| (CLK * D * !QN) | 23997.36 | 26507.81 | 26507.19 | 26379.91 | 26508.51 | 29886.90 | -19.7% |
| (CLK * D * QN) | 20183.27 | 22221.37 | 22220.81 | 22099.32 | 22222.08 | 27768.60 | -27.3% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib: median 25.0% over 8 states (limit 25%). The leakage groups of DFFLQNx2_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
