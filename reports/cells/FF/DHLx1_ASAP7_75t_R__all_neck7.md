# DHLx1_ASAP7_75t_R__all_neck7 at FF

Run 20261221-111816-032fe0: `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- M0 = neck7_M0: Le 18.940 nm, NFINe 1.9957, Lon 19.118 nm, Loff 18.979 nm
- M1 = neck7_M1: Le 18.734 nm, NFINe 1.9962, Lon 18.890 nm, Loff 18.766 nm
- M2 = neck7_M2: Le 18.705 nm, NFINe 2.9945, Lon 18.855 nm, Loff 18.736 nm
- M3 = neck7_M3: Le 19.351 nm, NFINe 2.9978, Lon 19.414 nm, Loff 19.366 nm
- M4 = neck7_M4: Le 19.205 nm, NFINe 0.9988, Lon 19.301 nm, Loff 19.228 nm
- M5 = neck7_M5: Le 18.688 nm, NFINe 0.9969, Lon 18.943 nm, Loff 18.740 nm
- M6 = neck7_M6: Le 18.694 nm, NFINe 0.9981, Lon 18.851 nm, Loff 18.726 nm
- M7 = neck7_M7: Le 18.949 nm, NFINe 2.9931, Lon 19.140 nm, Loff 18.991 nm
- M8 = neck7_M8: Le 18.479 nm, NFINe 1.9933, Lon 18.631 nm, Loff 18.499 nm
- M9 = neck7_M9: Le 19.076 nm, NFINe 1.9964, Lon 19.159 nm, Loff 19.087 nm
- M10 = neck7_M10: Le 19.342 nm, NFINe 2.9960, Lon 19.404 nm, Loff 19.351 nm
- M11 = neck7_M11: Le 18.934 nm, NFINe 2.9949, Lon 19.012 nm, Loff 18.944 nm
- M12 = neck7_M12: Le 18.783 nm, NFINe 0.9967, Lon 18.932 nm, Loff 18.802 nm
- M13 = neck7_M13: Le 18.621 nm, NFINe 0.9978, Lon 18.720 nm, Loff 18.634 nm
- M14 = neck7_M14: Le 18.763 nm, NFINe 0.9971, Lon 18.894 nm, Loff 18.780 nm
- M15 = neck7_M15: Le 18.885 nm, NFINe 2.9918, Lon 19.010 nm, Loff 18.902 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.55% (102.1 against 101.6 pW) | (!CLK * !D * !Q) | 9.34 pW at (CLK * !D * !Q) | 5.31 pW | pass |
| arcs | +0.37% (9.933 against 9.896 ps) | D>Q:combinational rise_slew_ps at 80 ps, 0.72 fF | 1.39 ps at CLK>Q:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 3.46 ps | pass |
| egl_on against sliced | leakage -0.89%, arcs -0.08% | | | | not gated |
| egl_off against sliced | leakage +0.61%, arcs -0.50% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 95.30 | 102.14 | 101.58 | 101.35 | 102.20 | 115.63 | -17.6% |
| (!CLK * !D * Q) | 102.58 | 110.98 | 111.00 | 110.05 | 110.99 | 129.07 | -20.5% |
| (!CLK * D * !Q) | 103.21 | 110.75 | 110.76 | 109.88 | 110.77 | 130.81 | -21.1% |
| (!CLK * D * Q) | 94.12 | 100.36 | 100.38 | 99.59 | 100.37 | 117.46 | -19.9% |
| (CLK * !D * !Q) | 96.80 | 106.30 | 106.15 | 105.30 | 106.38 | 121.69 | -20.5% |
| (CLK * D * Q) | 101.22 | 108.97 | 109.02 | 108.05 | 108.99 | 127.08 | -20.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 20.4% over 6 states (limit 25%). DHLx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
