# DFFHQNx1_ASAP7_75t_SL__all_neck7 at FF

Run 20261221-163019-0350e3: `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt`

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
- M12 = neck7_M12: Le 18.803 nm, NFINe 1.9955, Lon 18.930 nm, Loff 18.816 nm
- M13 = neck7_M13: Le 18.701 nm, NFINe 1.9963, Lon 18.803 nm, Loff 18.712 nm
- M14 = neck7_M14: Le 18.835 nm, NFINe 2.9942, Lon 18.943 nm, Loff 18.846 nm
- M15 = neck7_M15: Le 18.891 nm, NFINe 2.9933, Lon 19.016 nm, Loff 18.904 nm
- M16 = neck7_M16: Le 19.141 nm, NFINe 0.9985, Lon 19.225 nm, Loff 19.150 nm
- M17 = neck7_M17: Le 19.205 nm, NFINe 0.9990, Lon 19.261 nm, Loff 19.212 nm
- M18 = neck7_M18: Le 18.874 nm, NFINe 0.9982, Lon 18.976 nm, Loff 18.885 nm
- M19 = neck7_M19: Le 19.017 nm, NFINe 0.9981, Lon 19.123 nm, Loff 19.028 nm
- M20 = neck7_M20: Le 19.146 nm, NFINe 0.9989, Lon 19.206 nm, Loff 19.153 nm
- M21 = neck7_M21: Le 19.388 nm, NFINe 0.9994, Lon 19.422 nm, Loff 19.391 nm
- M22 = neck7_M22: Le 19.440 nm, NFINe 0.9994, Lon 19.473 nm, Loff 19.444 nm
- M23 = neck7_M23: Le 18.785 nm, NFINe 2.9924, Lon 18.928 nm, Loff 18.801 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.02% (9087 against 9085 pW) | (CLK * D * !QN) | 1.87e+03 pW at (!CLK * !D * !QN) | 625 pW | pass |
| arcs | -0.19% (24.38 against 24.42 ps) | CLK>QN:rising_edge rise_delay_ps at 5 ps, 0.72 fF | 1.13 ps at CLK>QN:rising_edge rise_delay_ps at 40 ps, 11.52 fF | 2.69 ps | pass |
| egl_on against sliced | leakage -1.65%, arcs -0.07% | | | | not gated |
| egl_off against sliced | leakage +0.02%, arcs -0.28% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 10641.60 | 12508.41 | 12506.98 | 12305.88 | 12508.57 | 16614.50 | -35.9% |
| (!CLK * !D * QN) | 9163.30 | 10674.17 | 10673.00 | 10531.80 | 10674.35 | 15319.60 | -40.2% |
| (!CLK * D * !QN) | 9188.46 | 10817.00 | 10815.96 | 10646.94 | 10817.40 | 13550.60 | -32.2% |
| (!CLK * D * QN) | 10481.62 | 12207.34 | 12206.35 | 12035.56 | 12207.71 | 16639.70 | -37.0% |
| (CLK * !D * !QN) | 9337.48 | 11016.33 | 11015.57 | 10833.81 | 11016.33 | 13561.50 | -31.1% |
| (CLK * !D * QN) | 7803.40 | 9076.04 | 9074.86 | 8946.25 | 9076.50 | 13017.60 | -40.1% |
| (CLK * D * !QN) | 7748.82 | 9086.64 | 9085.00 | 8945.08 | 9087.20 | 11370.00 | -31.8% |
| (CLK * D * QN) | 9146.78 | 10534.24 | 10533.95 | 10397.03 | 10534.30 | 15557.90 | -41.2% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib: median 36.5% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
