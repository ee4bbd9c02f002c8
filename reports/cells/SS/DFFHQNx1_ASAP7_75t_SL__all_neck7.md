# DFFHQNx1_ASAP7_75t_SL__all_neck7 at SS

Run 20261221-163846-80c251: `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt`

- M0 = neck7_M0: Le 19.021 nm, NFINe 1.9976, Lon 19.116 nm, Loff 19.033 nm
- M1 = neck7_M1: Le 18.802 nm, NFINe 1.9979, Lon 18.888 nm, Loff 18.813 nm
- M2 = neck7_M2: Le 18.771 nm, NFINe 2.9969, Lon 18.853 nm, Loff 18.781 nm
- M3 = neck7_M3: Le 19.380 nm, NFINe 2.9988, Lon 19.413 nm, Loff 19.384 nm
- M4 = neck7_M4: Le 19.249 nm, NFINe 0.9994, Lon 19.300 nm, Loff 19.255 nm
- M5 = neck7_M5: Le 18.803 nm, NFINe 0.9983, Lon 18.940 nm, Loff 18.820 nm
- M6 = neck7_M6: Le 18.763 nm, NFINe 0.9989, Lon 18.849 nm, Loff 18.774 nm
- M7 = neck7_M7: Le 18.946 nm, NFINe 0.9985, Lon 19.070 nm, Loff 18.961 nm
- M8 = neck7_M8: Le 18.542 nm, NFINe 0.9985, Lon 18.663 nm, Loff 18.556 nm
- M9 = neck7_M9: Le 19.119 nm, NFINe 0.9992, Lon 19.185 nm, Loff 19.127 nm
- M10 = neck7_M10: Le 19.307 nm, NFINe 0.9993, Lon 19.365 nm, Loff 19.314 nm
- M11 = neck7_M11: Le 18.960 nm, NFINe 2.9978, Lon 19.017 nm, Loff 18.967 nm
- M12 = neck7_M12: Le 18.841 nm, NFINe 1.9959, Lon 18.921 nm, Loff 18.864 nm
- M13 = neck7_M13: Le 18.731 nm, NFINe 1.9966, Lon 18.796 nm, Loff 18.750 nm
- M14 = neck7_M14: Le 18.867 nm, NFINe 2.9947, Lon 18.936 nm, Loff 18.887 nm
- M15 = neck7_M15: Le 18.929 nm, NFINe 2.9939, Lon 19.008 nm, Loff 18.952 nm
- M16 = neck7_M16: Le 19.166 nm, NFINe 0.9986, Lon 19.219 nm, Loff 19.182 nm
- M17 = neck7_M17: Le 19.222 nm, NFINe 0.9991, Lon 19.257 nm, Loff 19.232 nm
- M18 = neck7_M18: Le 18.904 nm, NFINe 0.9983, Lon 18.969 nm, Loff 18.923 nm
- M19 = neck7_M19: Le 19.049 nm, NFINe 0.9983, Lon 19.116 nm, Loff 19.068 nm
- M20 = neck7_M20: Le 19.164 nm, NFINe 0.9990, Lon 19.202 nm, Loff 19.175 nm
- M21 = neck7_M21: Le 19.398 nm, NFINe 0.9994, Lon 19.420 nm, Loff 19.404 nm
- M22 = neck7_M22: Le 19.450 nm, NFINe 0.9995, Lon 19.471 nm, Loff 19.456 nm
- M23 = neck7_M23: Le 18.829 nm, NFINe 2.9931, Lon 18.918 nm, Loff 18.855 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (8.167e+04 against 8.167e+04 pW) | (CLK * !D * QN) | 1.19e+04 pW at (!CLK * !D * !QN) | 6.66e+03 pW | pass |
| arcs | -0.12% (40.62 against 40.67 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 2.75 ps at CLK>QN:rising_edge rise_slew_ps at 20 ps, 11.52 fF | 6.16 ps | pass |
| egl_on against sliced | leakage -0.53%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.24% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 121299.30 | 133165.06 | 133160.91 | 132458.70 | 133165.53 | 159811.00 | -24.1% |
| (!CLK * !D * QN) | 85997.41 | 94398.12 | 94394.57 | 93934.02 | 94399.06 | 122236.00 | -29.6% |
| (!CLK * D * !QN) | 119981.80 | 131461.50 | 131458.46 | 130838.19 | 131464.55 | 150669.00 | -20.4% |
| (!CLK * D * QN) | 116035.70 | 126858.23 | 126855.32 | 126266.27 | 126861.33 | 154775.00 | -25.0% |
| (CLK * !D * !QN) | 124577.45 | 136283.01 | 136281.65 | 135610.29 | 136283.80 | 155100.00 | -19.7% |
| (CLK * !D * QN) | 74450.51 | 81673.05 | 81668.47 | 81238.26 | 81674.89 | 105898.00 | -29.7% |
| (CLK * D * !QN) | 104637.87 | 114208.30 | 114203.46 | 113670.31 | 114214.90 | 131035.00 | -20.1% |
| (CLK * D * QN) | 82569.96 | 90202.27 | 90201.29 | 89749.98 | 90202.80 | 119627.00 | -31.0% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib: median 24.6% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_SL and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
