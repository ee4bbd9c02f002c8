# SDFHx1_ASAP7_75t_L__all_neck7 at SS

Run 20261221-161321-0986c6: `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt`

- M0 = neck7_M0: Le 19.013 nm, NFINe 1.9972, Lon 19.114 nm, Loff 19.026 nm
- M1 = neck7_M1: Le 18.795 nm, NFINe 1.9974, Lon 18.886 nm, Loff 18.807 nm
- M2 = neck7_M2: Le 18.764 nm, NFINe 2.9963, Lon 18.851 nm, Loff 18.775 nm
- M3 = neck7_M3: Le 19.377 nm, NFINe 2.9985, Lon 19.412 nm, Loff 19.382 nm
- M4 = neck7_M4: Le 19.295 nm, NFINe 2.9981, Lon 19.340 nm, Loff 19.301 nm
- M5 = neck7_M5: Le 18.922 nm, NFINe 2.9953, Lon 19.033 nm, Loff 18.936 nm
- M6 = neck7_M6: Le 18.835 nm, NFINe 2.9964, Lon 18.919 nm, Loff 18.846 nm
- M7 = neck7_M7: Le 18.935 nm, NFINe 0.9981, Lon 19.067 nm, Loff 18.952 nm
- M8 = neck7_M8: Le 18.532 nm, NFINe 0.9982, Lon 18.660 nm, Loff 18.548 nm
- M9 = neck7_M9: Le 19.113 nm, NFINe 0.9990, Lon 19.183 nm, Loff 19.122 nm
- M10 = neck7_M10: Le 19.302 nm, NFINe 0.9991, Lon 19.364 nm, Loff 19.310 nm
- M11 = neck7_M11: Le 18.860 nm, NFINe 0.9990, Lon 18.929 nm, Loff 18.869 nm
- M12 = neck7_M12: Le 18.824 nm, NFINe 0.9984, Lon 18.939 nm, Loff 18.838 nm
- M13 = neck7_M13: Le 18.647 nm, NFINe 0.9989, Lon 18.725 nm, Loff 18.657 nm
- M14 = neck7_M14: Le 18.799 nm, NFINe 0.9986, Lon 18.900 nm, Loff 18.812 nm
- M15 = neck7_M15: Le 18.919 nm, NFINe 2.9959, Lon 19.016 nm, Loff 18.932 nm
- M16 = neck7_M16: Le 19.241 nm, NFINe 1.9978, Lon 19.281 nm, Loff 19.253 nm
- M17 = neck7_M17: Le 19.205 nm, NFINe 1.9978, Lon 19.245 nm, Loff 19.217 nm
- M18 = neck7_M18: Le 18.862 nm, NFINe 2.9945, Lon 18.928 nm, Loff 18.882 nm
- M19 = neck7_M19: Le 19.074 nm, NFINe 2.9949, Lon 19.135 nm, Loff 19.093 nm
- M20 = neck7_M20: Le 19.243 nm, NFINe 2.9973, Lon 19.275 nm, Loff 19.253 nm
- M21 = neck7_M21: Le 19.399 nm, NFINe 2.9982, Lon 19.420 nm, Loff 19.406 nm
- M22 = neck7_M22: Le 19.441 nm, NFINe 2.9982, Lon 19.463 nm, Loff 19.447 nm
- M23 = neck7_M23: Le 18.749 nm, NFINe 0.9971, Lon 18.851 nm, Loff 18.780 nm
- M24 = neck7_M24: Le 19.305 nm, NFINe 0.9991, Lon 19.338 nm, Loff 19.316 nm
- M25 = neck7_M25: Le 18.488 nm, NFINe 0.9975, Lon 18.576 nm, Loff 18.514 nm
- M26 = neck7_M26: Le 18.975 nm, NFINe 0.9966, Lon 19.097 nm, Loff 19.012 nm
- M27 = neck7_M27: Le 19.247 nm, NFINe 0.9986, Lon 19.297 nm, Loff 19.263 nm
- M28 = neck7_M28: Le 19.184 nm, NFINe 0.9992, Lon 19.214 nm, Loff 19.193 nm
- M29 = neck7_M29: Le 18.935 nm, NFINe 0.9984, Lon 18.992 nm, Loff 18.953 nm
- M30 = neck7_M30: Le 19.443 nm, NFINe 0.9990, Lon 19.480 nm, Loff 19.454 nm
- M31 = neck7_M31: Le 19.410 nm, NFINe 2.9970, Lon 19.446 nm, Loff 19.421 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.395e+04 against 1.395e+04 pW) | (CLK * !D * !SE * SI * QN) | 2e+03 pW at (!CLK * !D * SE * SI * QN) | 1.34e+03 pW | pass |
| arcs | -0.11% (70.15 against 70.22 ps) | CLK>QN:rising_edge fall_delay_ps at 80 ps, 0.72 fF | 2.9 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 6.45 ps | pass |
| egl_on against sliced | leakage -0.66%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.30% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 20419.26 | 22137.99 | 22137.37 | 22030.69 | 22138.32 | 27523.60 | -25.8% |
| (!CLK * !D * !SE * !SI * QN) | 14858.01 | 16316.84 | 16315.87 | 16225.05 | 16317.27 | 21593.50 | -31.2% |
| (!CLK * !D * !SE * SI * !QN) | 21582.67 | 23480.08 | 23479.31 | 23361.21 | 23480.38 | 29508.30 | -26.9% |
| (!CLK * !D * !SE * SI * QN) | 16021.42 | 17658.92 | 17657.97 | 17555.69 | 17659.31 | 23578.10 | -32.0% |
| (!CLK * !D * SE * !SI * !QN) | 21452.09 | 23209.73 | 23208.76 | 23095.75 | 23210.01 | 28408.10 | -24.5% |
| (!CLK * !D * SE * !SI * QN) | 15890.90 | 17388.64 | 17388.17 | 17290.29 | 17389.06 | 22477.90 | -29.3% |
| (!CLK * !D * SE * SI * !QN) | 25436.23 | 27276.59 | 27275.91 | 27186.80 | 27277.35 | 31556.40 | -19.4% |
| (!CLK * !D * SE * SI * QN) | 24717.38 | 26714.11 | 26713.47 | 26602.04 | 26714.90 | 32084.60 | -23.0% |
| (!CLK * D * !SE * !SI * !QN) | 24322.66 | 26129.71 | 26128.87 | 26035.74 | 26130.65 | 30569.30 | -20.4% |
| (!CLK * D * !SE * !SI * QN) | 23603.81 | 25567.23 | 25566.45 | 25450.98 | 25568.18 | 31097.50 | -24.1% |
| (!CLK * D * !SE * SI * !QN) | 24256.23 | 26055.93 | 26055.06 | 25962.35 | 26057.00 | 30482.50 | -20.4% |
| (!CLK * D * !SE * SI * QN) | 23537.37 | 25493.44 | 25492.60 | 25377.59 | 25494.54 | 31010.70 | -24.1% |
| (!CLK * D * SE * !SI * !QN) | 22616.32 | 24451.59 | 24450.47 | 24333.79 | 24451.90 | 30394.40 | -25.6% |
| (!CLK * D * SE * !SI * QN) | 17055.16 | 18630.54 | 18629.54 | 18528.27 | 18630.87 | 24464.30 | -30.3% |
| (!CLK * D * SE * SI * !QN) | 25427.88 | 27267.04 | 27266.37 | 27177.31 | 27267.83 | 31545.40 | -19.4% |
| (!CLK * D * SE * SI * QN) | 24709.03 | 26704.56 | 26703.93 | 26592.55 | 26705.36 | 32073.60 | -23.0% |
| (CLK * !D * !SE * !SI * !QN) | 20262.94 | 21651.76 | 21651.49 | 21584.78 | 21651.95 | 25615.20 | -20.9% |
| (CLK * !D * !SE * !SI * QN) | 12426.43 | 13774.15 | 13773.43 | 13687.24 | 13774.48 | 18000.50 | -31.0% |
| (CLK * !D * !SE * SI * !QN) | 20260.86 | 21649.49 | 21649.09 | 21582.47 | 21649.63 | 25612.80 | -20.9% |
| (CLK * !D * !SE * SI * QN) | 12574.26 | 13946.51 | 13945.16 | 13857.94 | 13946.83 | 18251.70 | -31.1% |
| (CLK * !D * SE * !SI * !QN) | 21295.47 | 22676.06 | 22675.52 | 22612.46 | 22676.17 | 26499.10 | -19.6% |
| (CLK * !D * SE * !SI * QN) | 13459.03 | 14801.81 | 14801.39 | 14717.55 | 14802.25 | 18884.50 | -28.7% |
| (CLK * !D * SE * SI * !QN) | 18999.07 | 20262.13 | 20261.23 | 20202.15 | 20262.97 | 23694.10 | -19.8% |
| (CLK * !D * SE * SI * QN) | 14488.86 | 15995.61 | 15995.46 | 15900.01 | 15995.81 | 20660.80 | -29.9% |
| (CLK * D * !SE * !SI * !QN) | 17966.25 | 19235.27 | 19234.54 | 19171.78 | 19236.23 | 22810.50 | -21.2% |
| (CLK * D * !SE * !SI * QN) | 13456.34 | 14971.35 | 14971.20 | 14872.29 | 14971.55 | 19777.00 | -32.0% |
| (CLK * D * !SE * SI * !QN) | 17966.74 | 19235.76 | 19234.88 | 19172.25 | 19236.62 | 22811.50 | -21.2% |
| (CLK * D * !SE * SI * QN) | 13456.87 | 14971.85 | 14971.69 | 14872.79 | 14972.04 | 19778.20 | -32.0% |
| (CLK * D * SE * !SI * !QN) | 21293.43 | 22673.91 | 22673.44 | 22610.35 | 22674.05 | 26496.80 | -19.6% |
| (CLK * D * SE * !SI * QN) | 13606.85 | 14965.89 | 14964.61 | 14880.69 | 14966.18 | 19135.80 | -28.9% |
| (CLK * D * SE * SI * !QN) | 18998.86 | 20261.87 | 20261.24 | 20201.91 | 20262.71 | 23694.40 | -19.8% |
| (CLK * D * SE * SI * QN) | 14489.41 | 15996.15 | 15996.00 | 15900.55 | 15996.35 | 20662.00 | -29.9% |

Drawn against the kit's asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib: median 24.3% over 32 states (limit 25%). SDFHx1_ASAP7_75t_L and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
