# DFFLQNx2_ASAP7_75t_R__all_neck7 at FF

Run 20261221-111815-e2ffc0: `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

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
- M12 = neck7_M12: Le 18.777 nm, NFINe 2.9938, Lon 18.948 nm, Loff 18.813 nm
- M13 = neck7_M13: Le 18.696 nm, NFINe 1.9955, Lon 18.798 nm, Loff 18.709 nm
- M14 = neck7_M14: Le 18.712 nm, NFINe 1.9942, Lon 18.843 nm, Loff 18.729 nm
- M15 = neck7_M15: Le 18.885 nm, NFINe 2.9918, Lon 19.010 nm, Loff 18.902 nm
- M16 = neck7_M16: Le 19.244 nm, NFINe 2.9963, Lon 19.301 nm, Loff 19.252 nm
- M17 = neck7_M17: Le 19.203 nm, NFINe 0.9988, Lon 19.258 nm, Loff 19.211 nm
- M18 = neck7_M18: Le 18.870 nm, NFINe 0.9978, Lon 18.971 nm, Loff 18.883 nm
- M19 = neck7_M19: Le 19.012 nm, NFINe 0.9977, Lon 19.118 nm, Loff 19.026 nm
- M20 = neck7_M20: Le 19.144 nm, NFINe 0.9987, Lon 19.203 nm, Loff 19.152 nm
- M21 = neck7_M21: Le 19.386 nm, NFINe 0.9993, Lon 19.420 nm, Loff 19.391 nm
- M22 = neck7_M22: Le 19.439 nm, NFINe 0.9993, Lon 19.472 nm, Loff 19.443 nm
- M23 = neck7_M23: Le 18.699 nm, NFINe 0.9965, Lon 18.858 nm, Loff 18.720 nm
- M24 = neck7_M24: Le 19.329 nm, NFINe 2.9975, Lon 19.368 nm, Loff 19.335 nm
- M25 = neck7_M25: Le 18.436 nm, NFINe 2.9909, Lon 18.572 nm, Loff 18.453 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.25% (179.1 against 178.7 pW) | (!CLK * !D * QN) | 14.1 pW at (CLK * !D * !QN) | 7.89 pW | pass |
| arcs | -0.43% (13.81 against 13.87 ps) | CLK>QN:falling_edge fall_slew_ps at 40 ps, 0.72 fF | 2.06 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 3.9 ps | pass |
| egl_on against sliced | leakage -0.99%, arcs -0.06% | | | | not gated |
| egl_off against sliced | leakage +0.27%, arcs -0.59% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 109.67 | 121.91 | 121.89 | 120.68 | 121.99 | 139.56 | -21.4% |
| (!CLK * !D * QN) | 169.60 | 179.11 | 178.67 | 177.96 | 179.15 | 205.74 | -17.6% |
| (!CLK * D * !QN) | 101.27 | 112.01 | 111.96 | 111.10 | 112.14 | 127.94 | -20.8% |
| (!CLK * D * QN) | 177.53 | 187.70 | 187.70 | 186.51 | 187.72 | 220.93 | -19.6% |
| (CLK * !D * !QN) | 143.76 | 158.01 | 157.84 | 156.53 | 158.06 | 182.44 | -21.2% |
| (CLK * !D * QN) | 174.14 | 185.57 | 185.38 | 184.29 | 185.52 | 215.97 | -19.4% |
| (CLK * D * !QN) | 126.81 | 139.67 | 139.79 | 138.48 | 139.74 | 157.98 | -19.7% |
| (CLK * D * QN) | 172.55 | 185.20 | 185.22 | 183.84 | 185.22 | 215.97 | -20.1% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 19.9% over 8 states (limit 25%). DFFLQNx2_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
