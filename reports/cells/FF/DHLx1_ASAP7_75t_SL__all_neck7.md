# DHLx1_ASAP7_75t_SL__all_neck7 at FF

Run 20261221-163113-c37618: `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt`

- M0 = neck7_M0: Le 18.988 nm, NFINe 1.9971, Lon 19.119 nm, Loff 18.998 nm
- M1 = neck7_M1: Le 18.774 nm, NFINe 1.9974, Lon 18.891 nm, Loff 18.783 nm
- M2 = neck7_M2: Le 18.743 nm, NFINe 2.9962, Lon 18.856 nm, Loff 18.752 nm
- M3 = neck7_M3: Le 19.369 nm, NFINe 2.9985, Lon 19.414 nm, Loff 19.373 nm
- M4 = neck7_M4: Le 19.232 nm, NFINe 0.9992, Lon 19.302 nm, Loff 19.237 nm
- M5 = neck7_M5: Le 18.755 nm, NFINe 0.9978, Lon 18.946 nm, Loff 18.769 nm
- M6 = neck7_M6: Le 18.734 nm, NFINe 0.9987, Lon 18.853 nm, Loff 18.743 nm
- M7 = neck7_M7: Le 19.001 nm, NFINe 2.9952, Lon 19.142 nm, Loff 19.012 nm
- M8 = neck7_M8: Le 18.486 nm, NFINe 1.9945, Lon 18.639 nm, Loff 18.502 nm
- M9 = neck7_M9: Le 19.079 nm, NFINe 1.9970, Lon 19.164 nm, Loff 19.089 nm
- M10 = neck7_M10: Le 19.345 nm, NFINe 2.9967, Lon 19.407 nm, Loff 19.352 nm
- M11 = neck7_M11: Le 18.937 nm, NFINe 2.9958, Lon 19.016 nm, Loff 18.946 nm
- M12 = neck7_M12: Le 18.789 nm, NFINe 0.9973, Lon 18.939 nm, Loff 18.805 nm
- M13 = neck7_M13: Le 18.625 nm, NFINe 0.9982, Lon 18.725 nm, Loff 18.636 nm
- M14 = neck7_M14: Le 18.769 nm, NFINe 0.9977, Lon 18.900 nm, Loff 18.783 nm
- M15 = neck7_M15: Le 18.891 nm, NFINe 2.9933, Lon 19.016 nm, Loff 18.904 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.02% (8156 against 8154 pW) | (!CLK * !D * !Q) | 1.58e+03 pW at (CLK * !D * !Q) | 472 pW | pass |
| arcs | +0.78% (8.059 against 7.997 ps) | D>Q:combinational rise_slew_ps at 20 ps, 0.72 fF | 0.779 ps at CLK>Q:rising_edge rise_delay_ps at 40 ps, 11.52 fF | 2.3 ps | pass |
| egl_on against sliced | leakage -1.78%, arcs +0.65% | | | | not gated |
| egl_off against sliced | leakage +0.03%, arcs +0.69% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !Q) | 7006.31 | 8156.37 | 8154.42 | 8021.62 | 8156.78 | 10624.90 | -34.1% |
| (!CLK * !D * Q) | 8326.66 | 9708.47 | 9708.20 | 9563.31 | 9708.54 | 13139.50 | -36.6% |
| (!CLK * D * !Q) | 8351.08 | 9616.53 | 9616.31 | 9474.25 | 9616.55 | 13168.90 | -36.6% |
| (!CLK * D * Q) | 6736.72 | 7778.86 | 7778.11 | 7659.59 | 7779.24 | 10944.50 | -38.4% |
| (CLK * !D * !Q) | 7869.50 | 9446.23 | 9445.09 | 9277.33 | 9446.38 | 12248.90 | -35.8% |
| (CLK * D * Q) | 7728.99 | 9019.58 | 9018.92 | 8874.43 | 9019.85 | 12296.10 | -37.1% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib: median 36.6% over 6 states (limit 25%). The leakage groups of DHLx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
