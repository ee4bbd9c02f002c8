# DHLx1_ASAP7_75t_SL__all_neck7 at SS

Run 20261221-163941-22b65f: `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt`

- M0 = neck7_M0: Le 19.021 nm, NFINe 1.9976, Lon 19.116 nm, Loff 19.033 nm
- M1 = neck7_M1: Le 18.802 nm, NFINe 1.9979, Lon 18.888 nm, Loff 18.813 nm
- M2 = neck7_M2: Le 18.771 nm, NFINe 2.9969, Lon 18.853 nm, Loff 18.781 nm
- M3 = neck7_M3: Le 19.380 nm, NFINe 2.9988, Lon 19.413 nm, Loff 19.384 nm
- M4 = neck7_M4: Le 19.249 nm, NFINe 0.9994, Lon 19.300 nm, Loff 19.255 nm
- M5 = neck7_M5: Le 18.803 nm, NFINe 0.9983, Lon 18.940 nm, Loff 18.820 nm
- M6 = neck7_M6: Le 18.763 nm, NFINe 0.9989, Lon 18.849 nm, Loff 18.774 nm
- M7 = neck7_M7: Le 19.036 nm, NFINe 2.9962, Lon 19.138 nm, Loff 19.049 nm
- M8 = neck7_M8: Le 18.532 nm, NFINe 1.9950, Lon 18.628 nm, Loff 18.559 nm
- M9 = neck7_M9: Le 19.104 nm, NFINe 1.9973, Lon 19.158 nm, Loff 19.120 nm
- M10 = neck7_M10: Le 19.364 nm, NFINe 2.9970, Lon 19.403 nm, Loff 19.375 nm
- M11 = neck7_M11: Le 18.961 nm, NFINe 2.9962, Lon 19.011 nm, Loff 18.975 nm
- M12 = neck7_M12: Le 18.835 nm, NFINe 0.9976, Lon 18.929 nm, Loff 18.862 nm
- M13 = neck7_M13: Le 18.655 nm, NFINe 0.9984, Lon 18.718 nm, Loff 18.673 nm
- M14 = neck7_M14: Le 18.809 nm, NFINe 0.9979, Lon 18.891 nm, Loff 18.833 nm
- M15 = neck7_M15: Le 18.929 nm, NFINe 2.9939, Lon 19.008 nm, Loff 18.952 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (9.279e+04 against 9.279e+04 pW) | (!CLK * !D * !Q) | 9.98e+03 pW at (CLK * !D * !Q) | 5e+03 pW | pass |
| arcs | -0.14% (13.94 against 13.96 ps) | CLK>Q:rising_edge fall_slew_ps at 5 ps, 0.72 fF | 2.43 ps at D>Q:combinational rise_slew_ps at 10 ps, 11.52 fF | 5.95 ps | pass |
| egl_on against sliced | leakage -0.59%, arcs -0.04% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.24% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 85041.15 | 92789.72 | 92785.01 | 92303.64 | 92790.24 | 109987.00 | -22.7% |
| (!CLK * !D * Q) | 92836.57 | 101529.42 | 101528.80 | 101037.33 | 101529.73 | 123384.00 | -24.8% |
| (!CLK * D * !Q) | 93407.50 | 101595.04 | 101593.67 | 101089.51 | 101593.78 | 124209.00 | -24.8% |
| (!CLK * D * Q) | 72720.52 | 79098.06 | 79095.48 | 78695.75 | 79101.80 | 98976.10 | -26.5% |
| (CLK * !D * !Q) | 90012.88 | 99996.35 | 99992.68 | 99402.91 | 99997.18 | 118313.00 | -23.9% |
| (CLK * D * Q) | 85325.77 | 93198.13 | 93195.96 | 92703.91 | 93201.25 | 113970.00 | -25.1% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib: median 24.8% over 6 states (limit 25%). DHLx1_ASAP7_75t_SL and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
