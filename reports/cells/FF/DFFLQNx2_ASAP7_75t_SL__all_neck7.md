# DFFLQNx2_ASAP7_75t_SL__all_neck7 at FF

Run 20261221-163044-3a76ca: `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt`

- M0 = neck7_M0: Le 18.988 nm, NFINe 1.9971, Lon 19.119 nm, Loff 18.998 nm
- M1 = neck7_M1: Le 18.774 nm, NFINe 1.9974, Lon 18.891 nm, Loff 18.783 nm
- M2 = neck7_M2: Le 18.743 nm, NFINe 2.9962, Lon 18.856 nm, Loff 18.752 nm
- M3 = neck7_M3: Le 19.369 nm, NFINe 2.9985, Lon 19.414 nm, Loff 19.373 nm
- M4 = neck7_M4: Le 19.232 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.755 nm, NFINe 0.9978, Lon 18.946 nm, Loff 18.769 nm
- M6 = neck7_M6: Le 18.734 nm, NFINe 0.9987, Lon 18.853 nm, Loff 18.743 nm
- M7 = neck7_M7: Le 18.903 nm, NFINe 0.9981, Lon 19.074 nm, Loff 18.916 nm
- M8 = neck7_M8: Le 18.500 nm, NFINe 0.9981, Lon 18.667 nm, Loff 18.512 nm
- M9 = neck7_M9: Le 19.097 nm, NFINe 0.9990, Lon 19.187 nm, Loff 19.104 nm
- M10 = neck7_M10: Le 19.287 nm, NFINe 0.9991, Lon 19.368 nm, Loff 19.293 nm
- M11 = neck7_M11: Le 18.941 nm, NFINe 2.9973, Lon 19.019 nm, Loff 18.947 nm
- M12 = neck7_M12: Le 18.822 nm, NFINe 2.9957, Lon 18.949 nm, Loff 18.831 nm
- M13 = neck7_M13: Le 18.701 nm, NFINe 1.9963, Lon 18.803 nm, Loff 18.712 nm
- M14 = neck7_M14: Le 18.717 nm, NFINe 1.9953, Lon 18.850 nm, Loff 18.732 nm
- M15 = neck7_M15: Le 18.891 nm, NFINe 2.9933, Lon 19.016 nm, Loff 18.904 nm
- M16 = neck7_M16: Le 19.246 nm, NFINe 2.9969, Lon 19.304 nm, Loff 19.253 nm
- M17 = neck7_M17: Le 19.205 nm, NFINe 0.9990, Lon 19.261 nm, Loff 19.212 nm
- M18 = neck7_M18: Le 18.874 nm, NFINe 0.9982, Lon 18.976 nm, Loff 18.885 nm
- M19 = neck7_M19: Le 19.017 nm, NFINe 0.9981, Lon 19.123 nm, Loff 19.028 nm
- M20 = neck7_M20: Le 19.146 nm, NFINe 0.9989, Lon 19.206 nm, Loff 19.153 nm
- M21 = neck7_M21: Le 19.388 nm, NFINe 0.9994, Lon 19.422 nm, Loff 19.391 nm
- M22 = neck7_M22: Le 19.440 nm, NFINe 0.9994, Lon 19.473 nm, Loff 19.444 nm
- M23 = neck7_M23: Le 18.706 nm, NFINe 0.9972, Lon 18.866 nm, Loff 18.723 nm
- M24 = neck7_M24: Le 19.331 nm, NFINe 2.9979, Lon 19.370 nm, Loff 19.335 nm
- M25 = neck7_M25: Le 18.442 nm, NFINe 2.9926, Lon 18.580 nm, Loff 18.456 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (1.169e+04 against 1.168e+04 pW) | (!CLK * D * !QN) | 2.36e+03 pW at (CLK * !D * !QN) | 756 pW | pass |
| arcs | -0.26% (13.19 against 13.22 ps) | CLK>QN:falling_edge rise_slew_ps at 10 ps, 0.72 fF | 1.37 ps at CLK>QN:falling_edge rise_delay_ps at 80 ps, 11.52 fF | 2.73 ps | pass |
| egl_on against sliced | leakage -1.55%, arcs -0.10% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.38% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 11460.90 | 13486.96 | 13486.20 | 13289.15 | 13487.03 | 16396.80 | -30.1% |
| (!CLK * !D * QN) | 9860.79 | 11450.60 | 11449.26 | 11275.27 | 11451.20 | 16779.20 | -41.2% |
| (!CLK * D * !QN) | 9872.35 | 11685.45 | 11683.88 | 11503.12 | 11686.19 | 14205.30 | -30.5% |
| (!CLK * D * QN) | 11204.16 | 12908.87 | 12908.62 | 12725.95 | 12908.99 | 19319.50 | -42.0% |
| (CLK * !D * !QN) | 12766.48 | 15123.34 | 15122.04 | 14894.91 | 15123.55 | 19453.00 | -34.4% |
| (CLK * !D * QN) | 11220.77 | 13123.77 | 13122.64 | 12940.75 | 13124.19 | 19081.30 | -41.2% |
| (CLK * D * !QN) | 11311.88 | 13445.17 | 13444.01 | 13239.00 | 13445.62 | 16385.90 | -31.0% |
| (CLK * D * QN) | 12540.20 | 14641.38 | 14640.25 | 14429.92 | 14641.74 | 20404.80 | -38.5% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib: median 36.5% over 8 states (limit 25%). The leakage groups of DFFLQNx2_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
