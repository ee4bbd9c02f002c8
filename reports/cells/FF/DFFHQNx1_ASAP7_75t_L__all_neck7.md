# DFFHQNx1_ASAP7_75t_L__all_neck7 at FF

Run 20261221-155801-062d07: `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt`

- M0 = neck7_M0: Le 18.977 nm, NFINe 1.9968, Lon 19.119 nm, Loff 18.988 nm
- M1 = neck7_M1: Le 18.765 nm, NFINe 1.9972, Lon 18.890 nm, Loff 18.774 nm
- M2 = neck7_M2: Le 18.734 nm, NFINe 2.9959, Lon 18.856 nm, Loff 18.743 nm
- M3 = neck7_M3: Le 19.365 nm, NFINe 2.9984, Lon 19.414 nm, Loff 19.369 nm
- M4 = neck7_M4: Le 19.226 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.232 nm
- M5 = neck7_M5: Le 18.739 nm, NFINe 0.9977, Lon 18.945 nm, Loff 18.754 nm
- M6 = neck7_M6: Le 18.725 nm, NFINe 0.9986, Lon 18.852 nm, Loff 18.734 nm
- M7 = neck7_M7: Le 18.888 nm, NFINe 0.9979, Lon 19.073 nm, Loff 18.903 nm
- M8 = neck7_M8: Le 18.487 nm, NFINe 0.9980, Lon 18.666 nm, Loff 18.500 nm
- M9 = neck7_M9: Le 19.089 nm, NFINe 0.9989, Lon 19.187 nm, Loff 19.097 nm
- M10 = neck7_M10: Le 19.280 nm, NFINe 0.9990, Lon 19.367 nm, Loff 19.287 nm
- M11 = neck7_M11: Le 18.934 nm, NFINe 2.9971, Lon 19.019 nm, Loff 18.941 nm
- M12 = neck7_M12: Le 18.800 nm, NFINe 1.9951, Lon 18.927 nm, Loff 18.814 nm
- M13 = neck7_M13: Le 18.698 nm, NFINe 1.9960, Lon 18.801 nm, Loff 18.710 nm
- M14 = neck7_M14: Le 18.832 nm, NFINe 2.9936, Lon 18.941 nm, Loff 18.844 nm
- M15 = neck7_M15: Le 18.888 nm, NFINe 2.9927, Lon 19.013 nm, Loff 18.902 nm
- M16 = neck7_M16: Le 19.139 nm, NFINe 0.9984, Lon 19.223 nm, Loff 19.149 nm
- M17 = neck7_M17: Le 19.204 nm, NFINe 0.9989, Lon 19.260 nm, Loff 19.211 nm
- M18 = neck7_M18: Le 18.871 nm, NFINe 0.9980, Lon 18.973 nm, Loff 18.883 nm
- M19 = neck7_M19: Le 19.014 nm, NFINe 0.9979, Lon 19.121 nm, Loff 19.026 nm
- M20 = neck7_M20: Le 19.145 nm, NFINe 0.9988, Lon 19.205 nm, Loff 19.152 nm
- M21 = neck7_M21: Le 19.387 nm, NFINe 0.9993, Lon 19.421 nm, Loff 19.391 nm
- M22 = neck7_M22: Le 19.439 nm, NFINe 0.9994, Lon 19.473 nm, Loff 19.443 nm
- M23 = neck7_M23: Le 18.781 nm, NFINe 2.9916, Lon 18.925 nm, Loff 18.798 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.05% (1045 against 1045 pW) | (!CLK * !D * !QN) | 154 pW at (!CLK * !D * !QN) | 52.2 pW | pass |
| arcs | -0.20% (26.25 against 26.3 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 1.42 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 3.28 ps | pass |
| egl_on against sliced | leakage -1.66%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.03%, arcs -0.41% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 890.85 | 1045.03 | 1044.56 | 1027.53 | 1044.86 | 1378.70 | -35.4% |
| (!CLK * !D * QN) | 796.17 | 924.42 | 924.09 | 911.57 | 924.41 | 1304.53 | -39.0% |
| (!CLK * D * !QN) | 765.02 | 896.55 | 896.57 | 882.50 | 896.63 | 1119.04 | -31.6% |
| (!CLK * D * QN) | 886.16 | 1029.79 | 1029.80 | 1014.81 | 1029.84 | 1392.93 | -36.4% |
| (CLK * !D * !QN) | 757.92 | 893.39 | 893.32 | 878.52 | 893.47 | 1098.03 | -31.0% |
| (CLK * !D * QN) | 690.37 | 798.45 | 798.19 | 786.89 | 798.44 | 1120.13 | -38.4% |
| (CLK * D * !QN) | 637.69 | 746.33 | 746.21 | 734.57 | 746.41 | 931.26 | -31.5% |
| (CLK * D * QN) | 799.53 | 917.74 | 917.74 | 905.48 | 917.76 | 1331.64 | -40.0% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib: median 35.9% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_L and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
