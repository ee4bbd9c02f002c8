# SDFHx1_ASAP7_75t_SL__all_neck7 at TT

Run 20261221-162642-32d9a2: `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt`

- M0 = neck7_M0: Le 19.003 nm, NFINe 1.9974, Lon 19.118 nm, Loff 19.014 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9977, Lon 18.890 nm, Loff 18.796 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9966, Lon 18.855 nm, Loff 18.764 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9987, Lon 19.414 nm, Loff 19.378 nm
- M4 = neck7_M4: Le 19.291 nm, NFINe 2.9983, Lon 19.342 nm, Loff 19.296 nm
- M5 = neck7_M5: Le 18.911 nm, NFINe 2.9957, Lon 19.038 nm, Loff 18.922 nm
- M6 = neck7_M6: Le 18.827 nm, NFINe 2.9967, Lon 18.923 nm, Loff 18.835 nm
- M7 = neck7_M7: Le 18.922 nm, NFINe 0.9983, Lon 19.073 nm, Loff 18.936 nm
- M8 = neck7_M8: Le 18.519 nm, NFINe 0.9983, Lon 18.666 nm, Loff 18.532 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9991, Lon 19.186 nm, Loff 19.114 nm
- M10 = neck7_M10: Le 19.296 nm, NFINe 0.9992, Lon 19.367 nm, Loff 19.302 nm
- M11 = neck7_M11: Le 18.854 nm, NFINe 0.9991, Lon 18.932 nm, Loff 18.861 nm
- M12 = neck7_M12: Le 18.812 nm, NFINe 0.9985, Lon 18.943 nm, Loff 18.824 nm
- M13 = neck7_M13: Le 18.640 nm, NFINe 0.9990, Lon 18.728 nm, Loff 18.648 nm
- M14 = neck7_M14: Le 18.789 nm, NFINe 0.9987, Lon 18.904 nm, Loff 18.799 nm
- M15 = neck7_M15: Le 18.910 nm, NFINe 2.9963, Lon 19.020 nm, Loff 18.920 nm
- M16 = neck7_M16: Le 19.235 nm, NFINe 1.9979, Lon 19.284 nm, Loff 19.243 nm
- M17 = neck7_M17: Le 19.198 nm, NFINe 1.9979, Lon 19.248 nm, Loff 19.207 nm
- M18 = neck7_M18: Le 18.850 nm, NFINe 2.9946, Lon 18.933 nm, Loff 18.864 nm
- M19 = neck7_M19: Le 19.063 nm, NFINe 2.9950, Lon 19.140 nm, Loff 19.077 nm
- M20 = neck7_M20: Le 19.237 nm, NFINe 2.9974, Lon 19.278 nm, Loff 19.244 nm
- M21 = neck7_M21: Le 19.395 nm, NFINe 2.9983, Lon 19.422 nm, Loff 19.400 nm
- M22 = neck7_M22: Le 19.437 nm, NFINe 2.9982, Lon 19.465 nm, Loff 19.442 nm
- M23 = neck7_M23: Le 18.730 nm, NFINe 0.9972, Lon 18.860 nm, Loff 18.752 nm
- M24 = neck7_M24: Le 19.300 nm, NFINe 0.9991, Lon 19.341 nm, Loff 19.307 nm
- M25 = neck7_M25: Le 18.473 nm, NFINe 0.9976, Lon 18.583 nm, Loff 18.491 nm
- M26 = neck7_M26: Le 18.952 nm, NFINe 0.9967, Lon 19.107 nm, Loff 18.979 nm
- M27 = neck7_M27: Le 19.239 nm, NFINe 0.9987, Lon 19.301 nm, Loff 19.250 nm
- M28 = neck7_M28: Le 19.179 nm, NFINe 0.9992, Lon 19.216 nm, Loff 19.185 nm
- M29 = neck7_M29: Le 18.925 nm, NFINe 0.9985, Lon 18.997 nm, Loff 18.938 nm
- M30 = neck7_M30: Le 19.436 nm, NFINe 0.9990, Lon 19.483 nm, Loff 19.444 nm
- M31 = neck7_M31: Le 19.404 nm, NFINe 2.9971, Lon 19.449 nm, Loff 19.412 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.877e+04 against 1.876e+04 pW) | (!CLK * !D * SE * !SI * QN) | 2.53e+03 pW at (!CLK * !D * !SE * SI * !QN) | 1.2e+03 pW | pass |
| arcs | -0.14% (38.7 against 38.76 ps) | CLK>QN:rising_edge fall_delay_ps at 80 ps, 0.72 fF | 1.3 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 3.65 ps | pass |
| egl_on against sliced | leakage -1.09%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.33% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 19796.97 | 22017.95 | 22015.80 | 21826.50 | 22018.64 | 29502.10 | -32.9% |
| (!CLK * !D * !SE * !SI * QN) | 16306.51 | 18353.61 | 18351.92 | 18183.03 | 18354.15 | 26135.30 | -37.6% |
| (!CLK * !D * !SE * SI * !QN) | 21501.74 | 24038.25 | 24035.98 | 23821.74 | 24038.60 | 32590.00 | -34.0% |
| (!CLK * !D * !SE * SI * QN) | 18011.25 | 20373.75 | 20371.83 | 20178.39 | 20374.17 | 29223.20 | -38.4% |
| (!CLK * !D * SE * !SI * !QN) | 20180.29 | 22430.07 | 22428.58 | 22225.12 | 22430.57 | 29476.30 | -31.5% |
| (!CLK * !D * SE * !SI * QN) | 16689.78 | 18765.66 | 18763.01 | 18581.95 | 18766.17 | 26109.40 | -36.1% |
| (!CLK * !D * SE * SI * !QN) | 21307.75 | 23464.77 | 23463.37 | 23309.50 | 23465.44 | 28661.80 | -25.7% |
| (!CLK * !D * SE * SI * QN) | 22427.00 | 24931.22 | 24929.91 | 24731.47 | 24931.95 | 32106.30 | -30.1% |
| (!CLK * D * !SE * !SI * !QN) | 20845.75 | 23015.87 | 23014.15 | 22851.41 | 23016.67 | 28580.00 | -27.1% |
| (!CLK * D * !SE * !SI * QN) | 21965.00 | 24482.34 | 24480.71 | 24273.39 | 24483.18 | 32024.60 | -31.4% |
| (!CLK * D * !SE * SI * !QN) | 20786.60 | 22948.07 | 22946.22 | 22784.21 | 22948.98 | 28497.10 | -27.1% |
| (!CLK * D * !SE * SI * QN) | 21905.84 | 24414.53 | 24412.75 | 24206.20 | 24415.50 | 31941.70 | -31.4% |
| (!CLK * D * SE * !SI * !QN) | 21885.69 | 24273.03 | 24271.19 | 24060.12 | 24273.37 | 32565.70 | -32.8% |
| (!CLK * D * SE * !SI * QN) | 18394.97 | 20608.52 | 20606.84 | 20416.67 | 20609.05 | 29198.90 | -37.0% |
| (!CLK * D * SE * SI * !QN) | 21305.57 | 23461.82 | 23460.43 | 23306.60 | 23462.51 | 28658.30 | -25.7% |
| (!CLK * D * SE * SI * QN) | 22424.82 | 24928.29 | 24926.98 | 24728.58 | 24929.02 | 32102.80 | -30.1% |
| (CLK * !D * !SE * !SI * !QN) | 17605.42 | 19323.95 | 19323.10 | 19205.21 | 19324.01 | 24296.00 | -27.5% |
| (CLK * !D * !SE * !SI * QN) | 13493.92 | 15410.65 | 15409.16 | 15248.01 | 15411.08 | 21595.60 | -37.5% |
| (CLK * !D * !SE * SI * !QN) | 17605.63 | 19323.98 | 19323.08 | 19205.16 | 19324.14 | 24296.10 | -27.5% |
| (CLK * !D * !SE * SI * QN) | 13700.64 | 15656.08 | 15654.41 | 15490.42 | 15656.55 | 21965.10 | -37.6% |
| (CLK * !D * SE * !SI * !QN) | 17988.38 | 19646.49 | 19645.50 | 19536.01 | 19646.67 | 24269.70 | -25.9% |
| (CLK * !D * SE * !SI * QN) | 13876.91 | 15738.43 | 15737.24 | 15582.40 | 15738.88 | 21569.30 | -35.7% |
| (CLK * !D * SE * SI * !QN) | 15882.00 | 17378.50 | 17376.92 | 17275.09 | 17379.39 | 21513.70 | -26.2% |
| (CLK * !D * SE * SI * QN) | 15403.79 | 17557.36 | 17556.99 | 17377.10 | 17557.52 | 24373.20 | -36.8% |
| (CLK * D * !SE * !SI * !QN) | 15498.63 | 17053.30 | 17051.76 | 16941.60 | 17054.31 | 21539.90 | -28.0% |
| (CLK * D * !SE * !SI * QN) | 15020.87 | 17234.84 | 17234.45 | 17046.31 | 17235.01 | 24399.60 | -38.4% |
| (CLK * D * !SE * SI * !QN) | 15500.19 | 17054.82 | 17053.19 | 16942.98 | 17055.83 | 21541.90 | -28.0% |
| (CLK * D * !SE * SI * QN) | 15022.16 | 17236.06 | 17235.69 | 17047.54 | 17236.22 | 24401.40 | -38.4% |
| (CLK * D * SE * !SI * !QN) | 17988.70 | 19646.51 | 19645.71 | 19536.14 | 19646.74 | 24269.90 | -25.9% |
| (CLK * D * SE * !SI * QN) | 14083.69 | 15971.26 | 15969.34 | 15813.61 | 15971.71 | 21939.00 | -35.8% |
| (CLK * D * SE * SI * !QN) | 15883.08 | 17379.47 | 17377.97 | 17276.01 | 17380.29 | 21515.20 | -26.2% |
| (CLK * D * SE * SI * QN) | 15405.08 | 17558.61 | 17558.25 | 17378.36 | 17558.78 | 24375.00 | -36.8% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib: median 31.5% over 32 states (limit 25%). The leakage groups of SDFHx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
