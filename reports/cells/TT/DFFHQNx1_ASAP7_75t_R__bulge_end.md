# DFFHQNx1_ASAP7_75t_R__bulge_end at TT

Run 20261221-091418-9e6fd5: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt`

- MN7 = bulge_end: Le 20.946 nm, NFINe 0.9940, Lon 21.399 nm, Loff 21.030 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.07% (189.2 against 189.3 pW) | (!CLK * !D * !QN) | 0.893 pW at (!CLK * D * QN) | 9.38 pW | pass |
| arcs | -0.09% (18.58 against 18.6 ps) | CLK>QN:rising_edge rise_slew_ps at 5 ps, 0.72 fF | 0.313 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 5.97 ps | pass |
| egl_on against sliced | leakage -0.16%, arcs -0.01% | | | | not gated |
| egl_off against sliced | leakage -0.06%, arcs -0.20% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 190.08 | 189.17 | 189.30 | 189.00 | 189.20 | 260.15 | -26.9% |
| (!CLK * !D * QN) | 163.16 | 163.11 | 163.14 | 163.23 | 163.15 | 231.71 | -29.6% |
| (!CLK * D * !QN) | 176.01 | 175.96 | 176.02 | 176.02 | 176.01 | 230.67 | -23.7% |
| (!CLK * D * QN) | 188.47 | 187.58 | 187.58 | 187.31 | 187.58 | 260.53 | -27.7% |
| (CLK * !D * !QN) | 171.31 | 171.36 | 171.40 | 171.39 | 171.34 | 224.47 | -23.7% |
| (CLK * !D * QN) | 147.07 | 147.13 | 147.08 | 147.06 | 147.08 | 205.31 | -28.4% |
| (CLK * D * !QN) | 146.21 | 146.20 | 146.27 | 146.24 | 146.21 | 192.23 | -23.9% |
| (CLK * D * QN) | 161.56 | 161.57 | 161.58 | 161.57 | 161.57 | 232.82 | -30.6% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.3% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
