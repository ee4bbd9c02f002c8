# DFFHQNx1_ASAP7_75t_R__short_three_fin at TT

Run 20261221-091456-c9a22f: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- MN11 = short_three_fin: Le 17.129 nm, NFINe 2.9999, Lon 17.133 nm, Loff 17.130 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.05% (159.9 against 160 pW) | (CLK * !D * QN) | 12.9 pW at (CLK * !D * QN) | 8 pW | pass |
| arcs | -0.00% (19.3 against 19.3 ps) | CLK>QN:rising_edge fall_slew_ps at 10 ps, 0.72 fF | 2.97 ps at CLK>QN:rising_edge fall_slew_ps at 5 ps, 11.52 fF | 4.47 ps | pass |
| egl_on against sliced | leakage -0.07%, arcs -0.00% | | | | not gated |
| egl_off against sliced | leakage -0.07%, arcs -0.00% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 190.08 | 190.03 | 190.12 | 189.98 | 189.99 | 260.15 | -26.9% |
| (!CLK * !D * QN) | 163.16 | 175.97 | 175.96 | 175.90 | 175.93 | 231.71 | -29.6% |
| (!CLK * D * !QN) | 176.01 | 175.89 | 175.90 | 175.91 | 175.91 | 230.67 | -23.7% |
| (!CLK * D * QN) | 188.47 | 201.28 | 201.28 | 201.26 | 201.28 | 260.53 | -27.7% |
| (CLK * !D * !QN) | 171.31 | 171.24 | 171.25 | 171.25 | 171.28 | 224.47 | -23.7% |
| (CLK * !D * QN) | 147.07 | 159.89 | 159.98 | 159.89 | 159.92 | 205.31 | -28.4% |
| (CLK * D * !QN) | 146.21 | 146.20 | 146.12 | 146.14 | 146.14 | 192.23 | -23.9% |
| (CLK * D * QN) | 161.56 | 174.36 | 174.36 | 174.34 | 174.35 | 232.82 | -30.6% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.3% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
