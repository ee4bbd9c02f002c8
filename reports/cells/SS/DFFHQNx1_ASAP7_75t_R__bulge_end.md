# DFFHQNx1_ASAP7_75t_R__bulge_end at SS

Run 20261221-085848-498218: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- MN7 = bulge_end: Le 21.018 nm, NFINe 0.9941, Lon 21.381 nm, Loff 21.082 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.00% (2798 against 2798 pW) | (!CLK * !D * !QN) | 9.06 pW at (!CLK * !D * !QN) | 140 pW | pass |
| arcs | -0.07% (29.74 against 29.76 ps) | CLK>QN:rising_edge rise_slew_ps at 40 ps, 0.72 fF | 0.541 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 8.97 ps | pass |
| egl_on against sliced | leakage -0.08%, arcs +0.01% | | | | not gated |
| egl_off against sliced | leakage +0.00%, arcs -0.20% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 2807.46 | 2798.49 | 2798.40 | 2796.38 | 2798.49 | 3667.10 | -23.4% |
| (!CLK * !D * QN) | 1906.12 | 1906.13 | 1906.17 | 1906.18 | 1906.18 | 2682.47 | -28.9% |
| (!CLK * D * !QN) | 2864.29 | 2864.26 | 2864.28 | 2864.29 | 2864.29 | 3581.62 | -20.0% |
| (!CLK * D * QN) | 2673.90 | 2664.92 | 2664.93 | 2662.77 | 2664.92 | 3534.48 | -24.3% |
| (CLK * !D * !QN) | 2987.88 | 2987.89 | 2987.97 | 2987.89 | 2987.92 | 3707.58 | -19.4% |
| (CLK * !D * QN) | 1646.89 | 1646.79 | 1646.83 | 1646.89 | 1646.89 | 2316.26 | -28.9% |
| (CLK * D * !QN) | 2491.74 | 2491.74 | 2491.78 | 2491.67 | 2491.76 | 3106.35 | -19.8% |
| (CLK * D * QN) | 1803.70 | 1803.70 | 1803.71 | 1803.71 | 1803.71 | 2590.06 | -30.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 23.9% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
