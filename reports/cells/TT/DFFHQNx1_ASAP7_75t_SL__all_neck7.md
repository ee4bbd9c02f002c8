# DFFHQNx1_ASAP7_75t_SL__all_neck7 at TT

Run 20261221-162155-0a92ec: `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt`

- M0 = neck7_M0: Le 19.003 nm, NFINe 1.9974, Lon 19.118 nm, Loff 19.014 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9977, Lon 18.890 nm, Loff 18.796 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9966, Lon 18.855 nm, Loff 18.764 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9987, Lon 19.414 nm, Loff 19.378 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9993, Lon 19.301 nm, Loff 19.245 nm
- M5 = neck7_M5: Le 18.777 nm, NFINe 0.9981, Lon 18.944 nm, Loff 18.791 nm
- M6 = neck7_M6: Le 18.747 nm, NFINe 0.9988, Lon 18.851 nm, Loff 18.756 nm
- M7 = neck7_M7: Le 18.922 nm, NFINe 0.9983, Lon 19.073 nm, Loff 18.936 nm
- M8 = neck7_M8: Le 18.519 nm, NFINe 0.9983, Lon 18.666 nm, Loff 18.532 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9991, Lon 19.186 nm, Loff 19.114 nm
- M10 = neck7_M10: Le 19.296 nm, NFINe 0.9992, Lon 19.367 nm, Loff 19.302 nm
- M11 = neck7_M11: Le 18.949 nm, NFINe 2.9976, Lon 19.019 nm, Loff 18.955 nm
- M12 = neck7_M12: Le 18.821 nm, NFINe 1.9955, Lon 18.925 nm, Loff 18.839 nm
- M13 = neck7_M13: Le 18.715 nm, NFINe 1.9964, Lon 18.799 nm, Loff 18.730 nm
- M14 = neck7_M14: Le 18.850 nm, NFINe 2.9942, Lon 18.939 nm, Loff 18.865 nm
- M15 = neck7_M15: Le 18.909 nm, NFINe 2.9934, Lon 19.011 nm, Loff 18.927 nm
- M16 = neck7_M16: Le 19.153 nm, NFINe 0.9985, Lon 19.222 nm, Loff 19.165 nm
- M17 = neck7_M17: Le 19.214 nm, NFINe 0.9990, Lon 19.259 nm, Loff 19.221 nm
- M18 = neck7_M18: Le 18.889 nm, NFINe 0.9982, Lon 18.972 nm, Loff 18.903 nm
- M19 = neck7_M19: Le 19.032 nm, NFINe 0.9981, Lon 19.119 nm, Loff 19.047 nm
- M20 = neck7_M20: Le 19.155 nm, NFINe 0.9989, Lon 19.204 nm, Loff 19.163 nm
- M21 = neck7_M21: Le 19.393 nm, NFINe 0.9994, Lon 19.421 nm, Loff 19.397 nm
- M22 = neck7_M22: Le 19.445 nm, NFINe 0.9994, Lon 19.472 nm, Loff 19.450 nm
- M23 = neck7_M23: Le 18.807 nm, NFINe 2.9924, Lon 18.923 nm, Loff 18.826 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.389e+04 against 1.388e+04 pW) | (CLK * !D * QN) | 2.48e+03 pW at (!CLK * !D * !QN) | 1.01e+03 pW | pass |
| arcs | -0.15% (28.99 against 29.03 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 1.66 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 3.74 ps | pass |
| egl_on against sliced | leakage -1.05%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.23% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 17779.53 | 20261.25 | 20259.90 | 20046.66 | 20261.61 | 25987.50 | -31.6% |
| (!CLK * !D * QN) | 14289.30 | 16222.71 | 16221.46 | 16072.96 | 16223.03 | 22620.70 | -36.8% |
| (!CLK * D * !QN) | 16211.24 | 18457.92 | 18456.84 | 18275.41 | 18458.42 | 22312.90 | -27.3% |
| (!CLK * D * QN) | 17330.49 | 19622.34 | 19621.36 | 19439.70 | 19622.85 | 25757.50 | -32.7% |
| (CLK * !D * !QN) | 16641.33 | 18946.82 | 18946.33 | 18751.51 | 18947.00 | 22579.30 | -26.3% |
| (CLK * !D * QN) | 12245.64 | 13886.05 | 13884.57 | 13748.74 | 13886.49 | 19376.30 | -36.8% |
| (CLK * D * !QN) | 13868.56 | 15725.06 | 15723.39 | 15571.23 | 15726.21 | 19002.90 | -27.0% |
| (CLK * D * QN) | 14056.44 | 15822.60 | 15822.29 | 15678.36 | 15822.76 | 22683.70 | -38.0% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib: median 32.2% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
