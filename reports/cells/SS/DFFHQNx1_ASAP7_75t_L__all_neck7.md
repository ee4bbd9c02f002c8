# DFFHQNx1_ASAP7_75t_L__all_neck7 at SS

Run 20261221-160718-867871: `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt`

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
- M12 = neck7_M12: Le 18.836 nm, NFINe 1.9954, Lon 18.918 nm, Loff 18.861 nm
- M13 = neck7_M13: Le 18.727 nm, NFINe 1.9963, Lon 18.794 nm, Loff 18.747 nm
- M14 = neck7_M14: Le 18.863 nm, NFINe 2.9941, Lon 18.934 nm, Loff 18.884 nm
- M15 = neck7_M15: Le 18.924 nm, NFINe 2.9932, Lon 19.005 nm, Loff 18.949 nm
- M16 = neck7_M16: Le 19.163 nm, NFINe 0.9985, Lon 19.218 nm, Loff 19.180 nm
- M17 = neck7_M17: Le 19.220 nm, NFINe 0.9990, Lon 19.256 nm, Loff 19.231 nm
- M18 = neck7_M18: Le 18.900 nm, NFINe 0.9982, Lon 18.967 nm, Loff 18.920 nm
- M19 = neck7_M19: Le 19.045 nm, NFINe 0.9981, Lon 19.114 nm, Loff 19.066 nm
- M20 = neck7_M20: Le 19.162 nm, NFINe 0.9989, Lon 19.201 nm, Loff 19.174 nm
- M21 = neck7_M21: Le 19.396 nm, NFINe 0.9994, Lon 19.419 nm, Loff 19.403 nm
- M22 = neck7_M22: Le 19.449 nm, NFINe 0.9994, Lon 19.470 nm, Loff 19.455 nm
- M23 = neck7_M23: Le 18.823 nm, NFINe 2.9923, Lon 18.916 nm, Loff 18.851 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.473e+04 against 1.473e+04 pW) | (!CLK * !D * QN) | 1.95e+03 pW at (!CLK * !D * !QN) | 1.04e+03 pW | pass |
| arcs | -0.13% (52.15 against 52.21 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 3.53 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 6.57 ps | pass |
| egl_on against sliced | leakage -0.59%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.24% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 18898.91 | 20852.64 | 20851.93 | 20732.81 | 20852.89 | 24999.60 | -24.4% |
| (!CLK * !D * QN) | 13337.74 | 14733.05 | 14732.30 | 14652.49 | 14733.23 | 19069.40 | -30.1% |
| (!CLK * D * !QN) | 18818.94 | 20711.93 | 20711.39 | 20606.75 | 20712.46 | 23722.60 | -20.7% |
| (!CLK * D * QN) | 18100.09 | 19891.15 | 19890.67 | 19789.67 | 19891.72 | 24250.80 | -25.4% |
| (CLK * !D * !QN) | 19569.15 | 21500.44 | 21500.10 | 21387.17 | 21500.49 | 24446.30 | -20.0% |
| (CLK * !D * QN) | 11522.50 | 12719.01 | 12718.75 | 12644.14 | 12719.40 | 16478.40 | -30.1% |
| (CLK * D * !QN) | 16380.17 | 17953.80 | 17952.93 | 17863.35 | 17955.05 | 20582.40 | -20.4% |
| (CLK * D * QN) | 12760.59 | 14024.95 | 14024.79 | 13946.91 | 14025.06 | 18606.00 | -31.4% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib: median 24.9% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_L and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
