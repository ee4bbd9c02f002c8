# DFFHQNx1_ASAP7_75t_R__short_three_fin at SS

Run 20261221-085927-c637b0: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt`

- MN11 = short_three_fin: Le 17.130 nm, NFINe 2.9999, Lon 17.133 nm, Loff 17.130 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.01% (2492 against 2492 pW) | (CLK * D * !QN) | 112 pW at (!CLK * D * QN) | 139 pW | pass |
| arcs | -0.00% (31.69 against 31.69 ps) | CLK>QN:rising_edge fall_slew_ps at 10 ps, 0.72 fF | 5.74 ps at CLK>QN:rising_edge fall_slew_ps at 20 ps, 11.52 fF | 6.85 ps | pass |
| egl_on against sliced | leakage -0.01%, arcs -0.00% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.00% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 2807.46 | 2807.42 | 2807.40 | 2807.31 | 2807.24 | 3667.10 | -23.4% |
| (!CLK * !D * QN) | 1906.12 | 2018.45 | 2018.41 | 2018.28 | 2018.36 | 2682.47 | -28.9% |
| (!CLK * D * !QN) | 2864.29 | 2864.19 | 2864.20 | 2864.19 | 2864.18 | 3581.62 | -20.0% |
| (!CLK * D * QN) | 2673.90 | 2786.22 | 2786.22 | 2786.09 | 2786.22 | 3534.48 | -24.3% |
| (CLK * !D * !QN) | 2987.88 | 2987.79 | 2987.79 | 2987.74 | 2987.79 | 3707.58 | -19.4% |
| (CLK * !D * QN) | 1646.89 | 1759.14 | 1759.08 | 1759.00 | 1759.19 | 2316.26 | -28.9% |
| (CLK * D * !QN) | 2491.74 | 2491.54 | 2491.69 | 2491.62 | 2491.63 | 3106.35 | -19.8% |
| (CLK * D * QN) | 1803.70 | 1915.98 | 1915.98 | 1915.85 | 1915.98 | 2590.06 | -30.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib: median 23.9% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
