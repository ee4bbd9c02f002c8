# SDFHx1_ASAP7_75t_SL__all_neck7 at SS

Run 20261221-164411-d88e66: `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt`

- M0 = neck7_M0: Le 19.021 nm, NFINe 1.9976, Lon 19.116 nm, Loff 19.033 nm
- M1 = neck7_M1: Le 18.802 nm, NFINe 1.9979, Lon 18.888 nm, Loff 18.813 nm
- M2 = neck7_M2: Le 18.771 nm, NFINe 2.9969, Lon 18.853 nm, Loff 18.781 nm
- M3 = neck7_M3: Le 19.380 nm, NFINe 2.9988, Lon 19.413 nm, Loff 19.384 nm
- M4 = neck7_M4: Le 19.299 nm, NFINe 2.9984, Lon 19.341 nm, Loff 19.304 nm
- M5 = neck7_M5: Le 18.931 nm, NFINe 2.9961, Lon 19.035 nm, Loff 18.944 nm
- M6 = neck7_M6: Le 18.841 nm, NFINe 2.9970, Lon 18.921 nm, Loff 18.851 nm
- M7 = neck7_M7: Le 18.946 nm, NFINe 0.9985, Lon 19.070 nm, Loff 18.961 nm
- M8 = neck7_M8: Le 18.542 nm, NFINe 0.9985, Lon 18.663 nm, Loff 18.556 nm
- M9 = neck7_M9: Le 19.119 nm, NFINe 0.9992, Lon 19.185 nm, Loff 19.127 nm
- M10 = neck7_M10: Le 19.307 nm, NFINe 0.9993, Lon 19.365 nm, Loff 19.314 nm
- M11 = neck7_M11: Le 18.866 nm, NFINe 0.9992, Lon 18.930 nm, Loff 18.874 nm
- M12 = neck7_M12: Le 18.833 nm, NFINe 0.9986, Lon 18.941 nm, Loff 18.846 nm
- M13 = neck7_M13: Le 18.653 nm, NFINe 0.9991, Lon 18.726 nm, Loff 18.662 nm
- M14 = neck7_M14: Le 18.807 nm, NFINe 0.9988, Lon 18.901 nm, Loff 18.818 nm
- M15 = neck7_M15: Le 18.927 nm, NFINe 2.9966, Lon 19.017 nm, Loff 18.938 nm
- M16 = neck7_M16: Le 19.244 nm, NFINe 1.9981, Lon 19.282 nm, Loff 19.255 nm
- M17 = neck7_M17: Le 19.208 nm, NFINe 1.9980, Lon 19.246 nm, Loff 19.219 nm
- M18 = neck7_M18: Le 18.866 nm, NFINe 2.9950, Lon 18.930 nm, Loff 18.884 nm
- M19 = neck7_M19: Le 19.078 nm, NFINe 2.9954, Lon 19.137 nm, Loff 19.095 nm
- M20 = neck7_M20: Le 19.245 nm, NFINe 2.9976, Lon 19.276 nm, Loff 19.254 nm
- M21 = neck7_M21: Le 19.400 nm, NFINe 2.9984, Lon 19.421 nm, Loff 19.406 nm
- M22 = neck7_M22: Le 19.442 nm, NFINe 2.9983, Lon 19.464 nm, Loff 19.448 nm
- M23 = neck7_M23: Le 18.755 nm, NFINe 0.9974, Lon 18.855 nm, Loff 18.784 nm
- M24 = neck7_M24: Le 19.307 nm, NFINe 0.9992, Lon 19.339 nm, Loff 19.317 nm
- M25 = neck7_M25: Le 18.493 nm, NFINe 0.9978, Lon 18.579 nm, Loff 18.518 nm
- M26 = neck7_M26: Le 18.982 nm, NFINe 0.9970, Lon 19.101 nm, Loff 19.017 nm
- M27 = neck7_M27: Le 19.250 nm, NFINe 0.9988, Lon 19.299 nm, Loff 19.265 nm
- M28 = neck7_M28: Le 19.186 nm, NFINe 0.9993, Lon 19.215 nm, Loff 19.194 nm
- M29 = neck7_M29: Le 18.939 nm, NFINe 0.9986, Lon 18.994 nm, Loff 18.955 nm
- M30 = neck7_M30: Le 19.445 nm, NFINe 0.9991, Lon 19.481 nm, Loff 19.456 nm
- M31 = neck7_M31: Le 19.412 nm, NFINe 2.9973, Lon 19.447 nm, Loff 19.423 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.048e+05 against 1.048e+05 pW) | (!CLK * !D * !SE * !SI * QN) | 1.21e+04 pW at (!CLK * !D * SE * SI * QN) | 8.49e+03 pW | pass |
| arcs | -0.11% (22.1 against 22.12 ps) | CLK>QN:rising_edge fall_slew_ps at 20 ps, 0.72 fF | 2.11 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 5.12 ps | pass |
| egl_on against sliced | leakage -0.59%, arcs -0.03% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.27% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 131295.39 | 141730.97 | 141724.02 | 141100.64 | 141733.14 | 176232.00 | -25.5% |
| (!CLK * !D * !SE * !SI * QN) | 95993.51 | 104780.44 | 104773.78 | 104253.12 | 104782.77 | 138658.00 | -30.8% |
| (!CLK * !D * !SE * SI * !QN) | 138933.37 | 150433.76 | 150427.66 | 149738.67 | 150435.15 | 189061.00 | -26.5% |
| (!CLK * !D * !SE * SI * QN) | 103631.67 | 113483.15 | 113477.64 | 112891.20 | 113484.73 | 151487.00 | -31.6% |
| (!CLK * !D * SE * !SI * !QN) | 137700.50 | 148373.34 | 148368.01 | 147704.42 | 148375.05 | 181645.00 | -24.2% |
| (!CLK * !D * SE * !SI * QN) | 102398.56 | 111422.66 | 111416.81 | 110856.77 | 111424.54 | 144070.00 | -28.9% |
| (!CLK * !D * SE * SI * !QN) | 161681.40 | 172832.33 | 172828.21 | 172300.89 | 172836.94 | 199801.00 | -19.1% |
| (!CLK * !D * SE * SI * QN) | 157734.80 | 169793.17 | 169789.27 | 169137.88 | 169797.81 | 203913.00 | -22.6% |
| (!CLK * D * !SE * !SI * !QN) | 155080.88 | 166055.26 | 166050.08 | 165500.05 | 166060.23 | 194200.00 | -20.1% |
| (!CLK * D * !SE * !SI * QN) | 151134.28 | 163016.10 | 163011.19 | 162337.03 | 163021.11 | 198312.00 | -23.8% |
| (!CLK * D * !SE * SI * !QN) | 154640.40 | 165567.28 | 165561.48 | 165014.58 | 165573.04 | 193627.00 | -20.1% |
| (!CLK * D * !SE * SI * QN) | 150693.81 | 162528.13 | 162522.54 | 161851.57 | 162533.92 | 197740.00 | -23.8% |
| (!CLK * D * SE * !SI * !QN) | 145371.75 | 156514.08 | 156508.65 | 155823.12 | 156515.67 | 194537.00 | -25.3% |
| (!CLK * D * SE * !SI * QN) | 110069.94 | 119563.58 | 119558.33 | 118975.78 | 119565.26 | 156962.00 | -29.9% |
| (!CLK * D * SE * SI * !QN) | 161381.18 | 172494.22 | 172490.30 | 171964.62 | 172499.29 | 199394.00 | -19.1% |
| (!CLK * D * SE * SI * QN) | 157434.59 | 169455.06 | 169451.37 | 168801.60 | 169460.16 | 203506.00 | -22.6% |
| (CLK * !D * !SE * !SI * !QN) | 129023.13 | 137435.65 | 137433.41 | 137041.11 | 137436.52 | 162526.00 | -20.6% |
| (CLK * !D * !SE * !SI * QN) | 80359.55 | 88484.50 | 88481.98 | 87985.23 | 88486.21 | 115731.00 | -30.6% |
| (CLK * !D * !SE * SI * !QN) | 128935.80 | 137341.85 | 137339.48 | 136947.67 | 137342.90 | 162406.00 | -20.6% |
| (CLK * !D * !SE * SI * QN) | 81338.04 | 89611.25 | 89606.93 | 89102.95 | 89612.90 | 117370.00 | -30.7% |
| (CLK * !D * SE * !SI * !QN) | 135417.99 | 143794.36 | 143792.03 | 143417.40 | 143795.23 | 167918.00 | -19.4% |
| (CLK * !D * SE * !SI * QN) | 86755.43 | 94864.35 | 94858.91 | 94377.60 | 94866.37 | 121126.00 | -28.4% |
| (CLK * !D * SE * SI * !QN) | 121226.73 | 128911.21 | 128906.65 | 128555.27 | 128915.92 | 150674.00 | -19.5% |
| (CLK * !D * SE * SI * QN) | 93473.65 | 102554.16 | 102552.73 | 102004.22 | 102554.89 | 132505.00 | -29.5% |
| (CLK * D * !SE * !SI * !QN) | 114851.57 | 122559.89 | 122555.13 | 122185.97 | 122564.78 | 145314.00 | -21.0% |
| (CLK * D * !SE * !SI * QN) | 87079.84 | 96195.92 | 96194.47 | 95628.53 | 96196.60 | 127114.00 | -31.5% |
| (CLK * D * !SE * SI * !QN) | 114836.66 | 122543.79 | 122539.11 | 122169.86 | 122548.64 | 145295.00 | -21.0% |
| (CLK * D * !SE * SI * QN) | 87080.64 | 96196.68 | 96195.23 | 95629.28 | 96197.36 | 127115.00 | -31.5% |
| (CLK * D * SE * !SI * !QN) | 135334.02 | 143703.76 | 143701.38 | 143326.86 | 143704.73 | 167803.00 | -19.3% |
| (CLK * D * SE * !SI * QN) | 87737.79 | 95945.59 | 95942.38 | 95453.66 | 95947.44 | 122773.00 | -28.5% |
| (CLK * D * SE * SI * !QN) | 121200.45 | 128883.01 | 128878.34 | 128527.05 | 128887.56 | 150640.00 | -19.5% |
| (CLK * D * SE * SI * QN) | 93474.44 | 102554.95 | 102553.53 | 102005.01 | 102555.68 | 132507.00 | -29.5% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib: median 24.0% over 32 states (limit 25%). SDFHx1_ASAP7_75t_SL and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
