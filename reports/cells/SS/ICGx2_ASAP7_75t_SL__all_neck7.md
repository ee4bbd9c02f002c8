# ICGx2_ASAP7_75t_SL__all_neck7 at SS

Run 20261221-164001-750643: `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt`

- M0 = neck7_M0: Le 19.021 nm, NFINe 1.9976, Lon 19.116 nm, Loff 19.033 nm
- M1 = neck7_M1: Le 18.802 nm, NFINe 1.9979, Lon 18.888 nm, Loff 18.813 nm
- M2 = neck7_M2: Le 18.771 nm, NFINe 2.9969, Lon 18.853 nm, Loff 18.781 nm
- M3 = neck7_M3: Le 19.380 nm, NFINe 2.9988, Lon 19.413 nm, Loff 19.384 nm
- M4 = neck7_M4: Le 19.249 nm, NFINe 0.9994, Lon 19.300 nm, Loff 19.255 nm
- M5 = neck7_M5: Le 18.803 nm, NFINe 0.9983, Lon 18.940 nm, Loff 18.820 nm
- M6 = neck7_M6: Le 18.763 nm, NFINe 0.9989, Lon 18.849 nm, Loff 18.774 nm
- M7 = neck7_M7: Le 19.036 nm, NFINe 2.9962, Lon 19.138 nm, Loff 19.049 nm
- M8 = neck7_M8: Le 18.588 nm, NFINe 2.9961, Lon 18.691 nm, Loff 18.601 nm
- M9 = neck7_M9: Le 19.134 nm, NFINe 2.9978, Lon 19.192 nm, Loff 19.141 nm
- M10 = neck7_M10: Le 19.363 nm, NFINe 2.9983, Lon 19.408 nm, Loff 19.368 nm
- M11 = neck7_M11: Le 18.960 nm, NFINe 2.9978, Lon 19.017 nm, Loff 18.967 nm
- M12 = neck7_M12: Le 18.853 nm, NFINe 2.9965, Lon 18.946 nm, Loff 18.864 nm
- M13 = neck7_M13: Le 18.698 nm, NFINe 2.9970, Lon 18.777 nm, Loff 18.708 nm
- M14 = neck7_M14: Le 18.757 nm, NFINe 1.9957, Lon 18.841 nm, Loff 18.781 nm
- M15 = neck7_M15: Le 18.832 nm, NFINe 1.9954, Lon 18.920 nm, Loff 18.857 nm
- M16 = neck7_M16: Le 19.264 nm, NFINe 2.9972, Lon 19.300 nm, Loff 19.274 nm
- M17 = neck7_M17: Le 19.252 nm, NFINe 2.9973, Lon 19.287 nm, Loff 19.263 nm
- M18 = neck7_M18: Le 18.904 nm, NFINe 0.9983, Lon 18.969 nm, Loff 18.923 nm
- M19 = neck7_M19: Le 19.049 nm, NFINe 0.9983, Lon 19.116 nm, Loff 19.068 nm
- M20 = neck7_M20: Le 19.164 nm, NFINe 0.9990, Lon 19.202 nm, Loff 19.175 nm
- M21 = neck7_M21: Le 19.400 nm, NFINe 2.9984, Lon 19.421 nm, Loff 19.406 nm
- M22 = neck7_M22: Le 19.432 nm, NFINe 1.9988, Lon 19.455 nm, Loff 19.439 nm
- M23 = neck7_M23: Le 18.831 nm, NFINe 1.9953, Lon 18.922 nm, Loff 18.857 nm
- M24 = neck7_M24: Le 19.330 nm, NFINe 1.9986, Lon 19.357 nm, Loff 19.338 nm
- M25 = neck7_M25: Le 18.462 nm, NFINe 1.9953, Lon 18.552 nm, Loff 18.488 nm
- M26 = neck7_M26: Le 19.088 nm, NFINe 2.9930, Lon 19.179 nm, Loff 19.115 nm
- M27 = neck7_M27: Le 19.322 nm, NFINe 2.9970, Lon 19.361 nm, Loff 19.334 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.608e+05 against 1.608e+05 pW) | (!CLK * !ENA * !SE * !GCLK) | 1.68e+04 pW at (CLK * !ENA * !SE * GCLK) | 1.06e+04 pW | pass |
| arcs | -0.13% (18.88 against 18.9 ps) | CLK>GCLK:combinational rise_delay_ps at 80 ps, 0.72 fF | 0.908 ps at CLK>GCLK:combinational rise_slew_ps at 5 ps, 11.52 fF | 3.05 ps | pass |
| egl_on against sliced | leakage -0.49%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.17% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 149390.51 | 160759.91 | 160751.39 | 160012.59 | 160764.63 | 199302.00 | -25.0% |
| (!CLK * !ENA * SE * !GCLK) | 153906.69 | 166255.45 | 166250.05 | 165444.16 | 166257.80 | 209122.00 | -26.4% |
| (!CLK * ENA * !SE * !GCLK) | 154366.67 | 166984.57 | 166981.14 | 166170.77 | 166985.48 | 209729.00 | -26.4% |
| (!CLK * ENA * SE * !GCLK) | 141100.69 | 151997.93 | 151991.13 | 151280.20 | 152003.95 | 193746.00 | -27.2% |
| (CLK * !ENA * !SE * !GCLK) | 171735.43 | 185135.46 | 185130.07 | 184335.61 | 185139.01 | 227071.00 | -24.4% |
| (CLK * !ENA * !SE * GCLK) | 195514.56 | 212355.88 | 212354.47 | 211432.27 | 212354.53 | 262800.00 | -25.6% |
| (CLK * !ENA * SE * !GCLK) | 195063.35 | 210144.84 | 210139.60 | 209318.86 | 210146.67 | 246516.00 | -20.9% |
| (CLK * !ENA * SE * GCLK) | 190245.11 | 206794.16 | 206787.86 | 205921.97 | 206796.34 | 243414.00 | -21.8% |
| (CLK * ENA * !SE * !GCLK) | 195522.31 | 210872.09 | 210868.69 | 210043.57 | 210872.39 | 247121.00 | -20.9% |
| (CLK * ENA * !SE * GCLK) | 190704.37 | 207521.88 | 207517.38 | 206647.32 | 207522.45 | 244019.00 | -21.8% |
| (CLK * ENA * SE * !GCLK) | 182293.94 | 195931.53 | 195924.87 | 195198.54 | 195937.01 | 231210.00 | -21.2% |
| (CLK * ENA * SE * GCLK) | 177466.00 | 192569.68 | 192561.13 | 191790.69 | 192575.38 | 228089.00 | -22.2% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib: median 23.3% over 12 states (limit 25%). ICGx2_ASAP7_75t_SL and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
