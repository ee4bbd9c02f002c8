# DFFHQNx1_ASAP7_75t_R__all_neck7 at FF

Run 20261221-111813-3de60a: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- M0 = neck7_M0: Le 18.940 nm, NFINe 1.9957, Lon 19.118 nm, Loff 18.979 nm
- M1 = neck7_M1: Le 18.734 nm, NFINe 1.9962, Lon 18.890 nm, Loff 18.766 nm
- M2 = neck7_M2: Le 18.705 nm, NFINe 2.9945, Lon 18.855 nm, Loff 18.736 nm
- M3 = neck7_M3: Le 19.351 nm, NFINe 2.9978, Lon 19.414 nm, Loff 19.366 nm
- M4 = neck7_M4: Le 19.205 nm, NFINe 0.9988, Lon 19.301 nm, Loff 19.228 nm
- M5 = neck7_M5: Le 18.688 nm, NFINe 0.9969, Lon 18.943 nm, Loff 18.740 nm
- M6 = neck7_M6: Le 18.694 nm, NFINe 0.9981, Lon 18.851 nm, Loff 18.726 nm
- M7 = neck7_M7: Le 18.841 nm, NFINe 0.9972, Lon 19.072 nm, Loff 18.890 nm
- M8 = neck7_M8: Le 18.445 nm, NFINe 0.9973, Lon 18.665 nm, Loff 18.488 nm
- M9 = neck7_M9: Le 19.063 nm, NFINe 0.9985, Lon 19.186 nm, Loff 19.091 nm
- M10 = neck7_M10: Le 19.256 nm, NFINe 0.9987, Lon 19.367 nm, Loff 19.282 nm
- M11 = neck7_M11: Le 18.912 nm, NFINe 2.9962, Lon 19.018 nm, Loff 18.935 nm
- M12 = neck7_M12: Le 18.798 nm, NFINe 1.9945, Lon 18.923 nm, Loff 18.814 nm
- M13 = neck7_M13: Le 18.696 nm, NFINe 1.9955, Lon 18.798 nm, Loff 18.709 nm
- M14 = neck7_M14: Le 18.830 nm, NFINe 2.9929, Lon 18.938 nm, Loff 18.844 nm
- M15 = neck7_M15: Le 18.885 nm, NFINe 2.9918, Lon 19.010 nm, Loff 18.902 nm
- M16 = neck7_M16: Le 19.137 nm, NFINe 0.9982, Lon 19.221 nm, Loff 19.148 nm
- M17 = neck7_M17: Le 19.203 nm, NFINe 0.9988, Lon 19.258 nm, Loff 19.211 nm
- M18 = neck7_M18: Le 18.870 nm, NFINe 0.9978, Lon 18.971 nm, Loff 18.883 nm
- M19 = neck7_M19: Le 19.012 nm, NFINe 0.9977, Lon 19.118 nm, Loff 19.026 nm
- M20 = neck7_M20: Le 19.144 nm, NFINe 0.9987, Lon 19.203 nm, Loff 19.152 nm
- M21 = neck7_M21: Le 19.386 nm, NFINe 0.9993, Lon 19.420 nm, Loff 19.391 nm
- M22 = neck7_M22: Le 19.439 nm, NFINe 0.9993, Lon 19.472 nm, Loff 19.443 nm
- M23 = neck7_M23: Le 18.779 nm, NFINe 2.9906, Lon 18.921 nm, Loff 18.798 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.21% (140.1 against 139.8 pW) | (CLK * !D * QN) | 11.1 pW at (!CLK * !D * !QN) | 7.02 pW | pass |
| arcs | -0.22% (32.69 against 32.76 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF | 1.88 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 4.07 ps | pass |
| egl_on against sliced | leakage -0.87%, arcs -0.05% | | | | not gated |
| egl_off against sliced | leakage +0.23%, arcs -0.45% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 129.27 | 140.48 | 140.32 | 139.12 | 140.53 | 162.99 | -20.7% |
| (!CLK * !D * QN) | 137.01 | 145.88 | 145.84 | 145.16 | 145.98 | 170.18 | -19.5% |
| (!CLK * D * !QN) | 112.24 | 122.03 | 122.11 | 121.05 | 122.11 | 138.53 | -19.0% |
| (!CLK * D * QN) | 135.38 | 145.74 | 145.80 | 144.67 | 145.77 | 170.18 | -20.4% |
| (CLK * !D * !QN) | 95.13 | 105.27 | 105.09 | 104.19 | 105.33 | 120.11 | -20.8% |
| (CLK * !D * QN) | 132.45 | 140.08 | 139.79 | 139.23 | 140.07 | 159.96 | -17.2% |
| (CLK * D * !QN) | 86.74 | 94.60 | 94.50 | 93.82 | 94.72 | 108.50 | -20.1% |
| (CLK * D * QN) | 140.36 | 148.61 | 148.62 | 147.73 | 148.63 | 175.14 | -19.9% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 20.0% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
