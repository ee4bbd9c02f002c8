# SDFHx1_ASAP7_75t_R__all_neck7 at SS

Run 20261221-090837-7cb1ab: `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- M0 = neck7_M0: Le 19.004 nm, NFINe 1.9963, Lon 19.111 nm, Loff 19.020 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9967, Lon 18.883 nm, Loff 18.801 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9952, Lon 18.849 nm, Loff 18.770 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9981, Lon 19.411 nm, Loff 19.380 nm
- M4 = neck7_M4: Le 19.291 nm, NFINe 2.9976, Lon 19.339 nm, Loff 19.298 nm
- M5 = neck7_M5: Le 18.912 nm, NFINe 2.9939, Lon 19.030 nm, Loff 18.929 nm
- M6 = neck7_M6: Le 18.827 nm, NFINe 2.9954, Lon 18.917 nm, Loff 18.841 nm
- M7 = neck7_M7: Le 18.923 nm, NFINe 0.9976, Lon 19.064 nm, Loff 18.944 nm
- M8 = neck7_M8: Le 18.520 nm, NFINe 0.9976, Lon 18.657 nm, Loff 18.540 nm
- M9 = neck7_M9: Le 19.107 nm, NFINe 0.9987, Lon 19.181 nm, Loff 19.118 nm
- M10 = neck7_M10: Le 19.296 nm, NFINe 0.9989, Lon 19.363 nm, Loff 19.306 nm
- M11 = neck7_M11: Le 18.854 nm, NFINe 0.9987, Lon 18.927 nm, Loff 18.865 nm
- M12 = neck7_M12: Le 18.813 nm, NFINe 0.9979, Lon 18.935 nm, Loff 18.831 nm
- M13 = neck7_M13: Le 18.640 nm, NFINe 0.9986, Lon 18.722 nm, Loff 18.652 nm
- M14 = neck7_M14: Le 18.790 nm, NFINe 0.9982, Lon 18.897 nm, Loff 18.805 nm
- M15 = neck7_M15: Le 18.910 nm, NFINe 2.9947, Lon 19.013 nm, Loff 18.926 nm
- M16 = neck7_M16: Le 19.240 nm, NFINe 1.9976, Lon 19.279 nm, Loff 19.253 nm
- M17 = neck7_M17: Le 19.204 nm, NFINe 1.9976, Lon 19.243 nm, Loff 19.217 nm
- M18 = neck7_M18: Le 18.859 nm, NFINe 2.9939, Lon 18.925 nm, Loff 18.881 nm
- M19 = neck7_M19: Le 19.071 nm, NFINe 2.9943, Lon 19.133 nm, Loff 19.092 nm
- M20 = neck7_M20: Le 19.241 nm, NFINe 2.9970, Lon 19.274 nm, Loff 19.252 nm
- M21 = neck7_M21: Le 19.398 nm, NFINe 2.9980, Lon 19.420 nm, Loff 19.405 nm
- M22 = neck7_M22: Le 19.440 nm, NFINe 2.9980, Lon 19.462 nm, Loff 19.447 nm
- M23 = neck7_M23: Le 18.745 nm, NFINe 0.9968, Lon 18.848 nm, Loff 18.778 nm
- M24 = neck7_M24: Le 19.304 nm, NFINe 0.9990, Lon 19.337 nm, Loff 19.315 nm
- M25 = neck7_M25: Le 18.484 nm, NFINe 0.9972, Lon 18.573 nm, Loff 18.513 nm
- M26 = neck7_M26: Le 18.969 nm, NFINe 0.9962, Lon 19.093 nm, Loff 19.010 nm
- M27 = neck7_M27: Le 19.245 nm, NFINe 0.9985, Lon 19.295 nm, Loff 19.262 nm
- M28 = neck7_M28: Le 19.183 nm, NFINe 0.9991, Lon 19.213 nm, Loff 19.193 nm
- M29 = neck7_M29: Le 18.933 nm, NFINe 0.9982, Lon 18.990 nm, Loff 18.952 nm
- M30 = neck7_M30: Le 19.441 nm, NFINe 0.9989, Lon 19.479 nm, Loff 19.454 nm
- M31 = neck7_M31: Le 19.408 nm, NFINe 2.9967, Lon 19.445 nm, Loff 19.421 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.02% (2505 against 2505 pW) | (!CLK * !D * SE * !SI * QN) | 302 pW at (!CLK * !D * SE * SI * QN) | 201 pW | pass |
| arcs | -0.11% (75.63 against 75.71 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 4.25 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 8.69 ps | pass |
| egl_on against sliced | leakage -0.68%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.29% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 3007.12 | 3264.31 | 3263.90 | 3248.54 | 3264.41 | 3995.35 | -24.7% |
| (!CLK * !D * !SE * !SI * QN) | 2105.77 | 2318.17 | 2318.11 | 2304.80 | 2318.14 | 3010.71 | -30.1% |
| (!CLK * !D * !SE * SI * !QN) | 3152.46 | 3434.34 | 3433.95 | 3416.83 | 3434.34 | 4248.04 | -25.8% |
| (!CLK * !D * !SE * SI * QN) | 2251.06 | 2488.16 | 2487.86 | 2473.29 | 2488.19 | 3263.40 | -31.0% |
| (!CLK * !D * SE * !SI * !QN) | 3186.56 | 3450.81 | 3450.76 | 3434.02 | 3450.86 | 4164.64 | -23.5% |
| (!CLK * !D * SE * !SI * QN) | 2285.31 | 2504.75 | 2505.15 | 2490.36 | 2504.75 | 3180.00 | -28.1% |
| (!CLK * !D * SE * SI * !QN) | 3898.94 | 4182.63 | 4182.57 | 4169.25 | 4182.79 | 4807.66 | -18.9% |
| (!CLK * !D * SE * SI * QN) | 3708.56 | 4010.78 | 4010.73 | 3994.20 | 4010.92 | 4760.53 | -22.1% |
| (!CLK * D * !SE * !SI * !QN) | 3704.51 | 3981.09 | 3981.05 | 3967.13 | 3981.25 | 4619.78 | -19.8% |
| (!CLK * D * !SE * !SI * QN) | 3514.19 | 3809.29 | 3809.21 | 3792.15 | 3809.45 | 4572.64 | -23.1% |
| (!CLK * D * !SE * SI * !QN) | 3695.47 | 3970.90 | 3970.80 | 3957.02 | 3971.09 | 4607.96 | -19.8% |
| (!CLK * D * !SE * SI * QN) | 3505.05 | 3799.02 | 3798.95 | 3781.94 | 3799.20 | 4560.82 | -23.1% |
| (!CLK * D * SE * !SI * !QN) | 3331.94 | 3606.88 | 3606.71 | 3589.61 | 3606.92 | 4417.37 | -24.6% |
| (!CLK * D * SE * !SI * QN) | 2430.56 | 2660.74 | 2660.80 | 2645.88 | 2660.82 | 3432.73 | -29.2% |
| (!CLK * D * SE * SI * !QN) | 3899.05 | 4182.69 | 4182.60 | 4169.31 | 4182.84 | 4808.30 | -18.9% |
| (!CLK * D * SE * SI * QN) | 3708.66 | 4010.84 | 4010.77 | 3994.27 | 4010.98 | 4761.16 | -22.1% |
| (CLK * !D * !SE * !SI * !QN) | 3080.00 | 3290.93 | 3290.79 | 3281.00 | 3290.96 | 3861.35 | -20.2% |
| (CLK * !D * !SE * !SI * QN) | 1765.06 | 1960.26 | 1960.52 | 1947.78 | 1960.38 | 2514.46 | -29.8% |
| (CLK * !D * !SE * SI * !QN) | 3080.31 | 3291.24 | 3291.05 | 3281.29 | 3291.22 | 3862.24 | -20.2% |
| (CLK * !D * !SE * SI * QN) | 1783.49 | 1982.07 | 1982.38 | 1969.24 | 1982.08 | 2546.59 | -30.0% |
| (CLK * !D * SE * !SI * !QN) | 3259.44 | 3470.84 | 3470.77 | 3461.30 | 3470.86 | 4030.63 | -19.1% |
| (CLK * !D * SE * !SI * QN) | 1944.61 | 2140.68 | 2140.68 | 2128.43 | 2140.81 | 2683.74 | -27.5% |
| (CLK * !D * SE * SI * !QN) | 2901.76 | 3094.75 | 3094.47 | 3085.76 | 3094.87 | 3593.72 | -19.3% |
| (CLK * !D * SE * SI * QN) | 2075.34 | 2294.21 | 2294.20 | 2280.32 | 2294.27 | 2913.18 | -28.8% |
| (CLK * D * !SE * !SI * !QN) | 2721.69 | 2913.78 | 2913.67 | 2904.43 | 2914.01 | 3423.97 | -20.5% |
| (CLK * D * !SE * !SI * QN) | 1895.89 | 2114.33 | 2114.31 | 2099.96 | 2114.38 | 2743.91 | -30.9% |
| (CLK * D * !SE * SI * !QN) | 2722.41 | 2914.47 | 2914.34 | 2905.01 | 2914.53 | 3425.19 | -20.5% |
| (CLK * D * !SE * SI * QN) | 1896.25 | 2114.66 | 2114.66 | 2100.30 | 2114.72 | 2744.89 | -30.9% |
| (CLK * D * SE * !SI * !QN) | 3259.73 | 3471.10 | 3471.01 | 3461.64 | 3471.15 | 4031.52 | -19.1% |
| (CLK * D * SE * !SI * QN) | 1962.92 | 2161.27 | 2160.96 | 2148.89 | 2161.32 | 2715.87 | -27.7% |
| (CLK * D * SE * SI * !QN) | 2902.12 | 3095.02 | 3095.04 | 3086.18 | 3095.18 | 3594.68 | -19.3% |
| (CLK * D * SE * SI * QN) | 2075.70 | 2294.57 | 2294.57 | 2280.67 | 2294.62 | 2914.17 | -28.8% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 23.3% over 32 states (limit 25%). SDFHx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
