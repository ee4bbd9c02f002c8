# ICGx2_ASAP7_75t_R__all_neck7 at FF

Run 20261221-111817-d24e0e: `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- M0 = neck7_M0: Le 18.940 nm, NFINe 1.9957, Lon 19.118 nm, Loff 18.979 nm
- M1 = neck7_M1: Le 18.734 nm, NFINe 1.9962, Lon 18.890 nm, Loff 18.766 nm
- M2 = neck7_M2: Le 18.705 nm, NFINe 2.9945, Lon 18.855 nm, Loff 18.736 nm
- M3 = neck7_M3: Le 19.351 nm, NFINe 2.9978, Lon 19.414 nm, Loff 19.366 nm
- M4 = neck7_M4: Le 19.205 nm, NFINe 0.9988, Lon 19.301 nm, Loff 19.228 nm
- M5 = neck7_M5: Le 18.688 nm, NFINe 0.9969, Lon 18.943 nm, Loff 18.740 nm
- M6 = neck7_M6: Le 18.694 nm, NFINe 0.9981, Lon 18.851 nm, Loff 18.726 nm
- M7 = neck7_M7: Le 18.949 nm, NFINe 2.9931, Lon 19.140 nm, Loff 18.991 nm
- M8 = neck7_M8: Le 18.508 nm, NFINe 2.9932, Lon 18.693 nm, Loff 18.544 nm
- M9 = neck7_M9: Le 19.085 nm, NFINe 2.9961, Lon 19.193 nm, Loff 19.109 nm
- M10 = neck7_M10: Le 19.323 nm, NFINe 2.9969, Lon 19.409 nm, Loff 19.344 nm
- M11 = neck7_M11: Le 18.912 nm, NFINe 2.9962, Lon 19.018 nm, Loff 18.935 nm
- M12 = neck7_M12: Le 18.777 nm, NFINe 2.9938, Lon 18.948 nm, Loff 18.813 nm
- M13 = neck7_M13: Le 18.636 nm, NFINe 2.9948, Lon 18.779 nm, Loff 18.665 nm
- M14 = neck7_M14: Le 18.712 nm, NFINe 1.9942, Lon 18.843 nm, Loff 18.729 nm
- M15 = neck7_M15: Le 18.783 nm, NFINe 1.9938, Lon 18.923 nm, Loff 18.801 nm
- M16 = neck7_M16: Le 19.244 nm, NFINe 2.9963, Lon 19.301 nm, Loff 19.252 nm
- M17 = neck7_M17: Le 19.234 nm, NFINe 2.9964, Lon 19.289 nm, Loff 19.241 nm
- M18 = neck7_M18: Le 18.870 nm, NFINe 0.9978, Lon 18.971 nm, Loff 18.883 nm
- M19 = neck7_M19: Le 19.012 nm, NFINe 0.9977, Lon 19.118 nm, Loff 19.026 nm
- M20 = neck7_M20: Le 19.144 nm, NFINe 0.9987, Lon 19.203 nm, Loff 19.152 nm
- M21 = neck7_M21: Le 19.389 nm, NFINe 2.9979, Lon 19.422 nm, Loff 19.394 nm
- M22 = neck7_M22: Le 19.420 nm, NFINe 1.9984, Lon 19.456 nm, Loff 19.425 nm
- M23 = neck7_M23: Le 18.780 nm, NFINe 1.9937, Lon 18.924 nm, Loff 18.799 nm
- M24 = neck7_M24: Le 19.316 nm, NFINe 1.9982, Lon 19.358 nm, Loff 19.322 nm
- M25 = neck7_M25: Le 18.414 nm, NFINe 1.9937, Lon 18.555 nm, Loff 18.431 nm
- M26 = neck7_M26: Le 19.036 nm, NFINe 2.9904, Lon 19.182 nm, Loff 19.055 nm
- M27 = neck7_M27: Le 19.301 nm, NFINe 2.9960, Lon 19.362 nm, Loff 19.309 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.30% (217.7 against 218.3 pW) | (!CLK * !ENA * !SE * !GCLK) | 17 pW at (CLK * !ENA * !SE * GCLK) | 12.5 pW | pass |
| arcs | -0.40% (5.017 against 5.037 ps) | CLK>GCLK:combinational fall_slew_ps at 20 ps, 0.72 fF | 0.721 ps at CLK>GCLK:combinational fall_delay_ps at 80 ps, 11.52 fF | 2 ps | pass |
| egl_on against sliced | leakage -0.96%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage -0.31%, arcs -0.57% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 206.65 | 217.70 | 218.35 | 216.48 | 217.66 | 248.46 | -16.8% |
| (!CLK * !ENA * SE * !GCLK) | 200.60 | 212.84 | 212.78 | 211.33 | 212.91 | 251.23 | -20.2% |
| (!CLK * ENA * !SE * !GCLK) | 201.22 | 213.82 | 213.62 | 212.31 | 213.77 | 252.06 | -20.2% |
| (!CLK * ENA * SE * !GCLK) | 195.56 | 206.40 | 206.24 | 205.01 | 206.48 | 244.31 | -20.0% |
| (CLK * !ENA * !SE * !GCLK) | 180.20 | 193.57 | 193.69 | 192.08 | 193.59 | 229.78 | -21.6% |
| (CLK * !ENA * !SE * GCLK) | 233.55 | 250.49 | 250.54 | 248.74 | 250.52 | 294.54 | -20.7% |
| (CLK * !ENA * SE * !GCLK) | 148.40 | 162.03 | 162.19 | 160.64 | 162.04 | 192.66 | -23.0% |
| (CLK * !ENA * SE * GCLK) | 185.35 | 200.59 | 200.08 | 198.93 | 200.49 | 230.61 | -19.6% |
| (CLK * ENA * !SE * !GCLK) | 149.04 | 162.96 | 163.12 | 161.58 | 162.99 | 193.49 | -23.0% |
| (CLK * ENA * !SE * GCLK) | 185.91 | 201.46 | 201.52 | 199.91 | 201.58 | 231.44 | -19.7% |
| (CLK * ENA * SE * !GCLK) | 143.41 | 155.62 | 155.74 | 154.39 | 155.62 | 185.75 | -22.8% |
| (CLK * ENA * SE * GCLK) | 180.39 | 194.14 | 194.20 | 192.71 | 194.17 | 223.70 | -19.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 20.2% over 12 states (limit 25%). ICGx2_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
