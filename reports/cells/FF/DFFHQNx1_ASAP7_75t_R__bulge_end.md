# DFFHQNx1_ASAP7_75t_R__bulge_end at FF

Run 20261221-111812-8e8ed0: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- MN7 = bulge_end: Le 20.784 nm, NFINe 0.9927, Lon 21.410 nm, Loff 20.995 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.20% (86.57 against 86.75 pW) | (CLK * D * !QN) | 0.519 pW at (!CLK * !D * !QN) | 6.44 pW | pass |
| arcs | -0.10% (12.97 against 12.99 ps) | CLK>QN:rising_edge rise_slew_ps at 5 ps, 0.72 fF | 0.192 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 4.17 ps | pass |
| egl_on against sliced | leakage -0.12%, arcs -0.01% | | | | not gated |
| egl_off against sliced | leakage -0.17%, arcs -0.19% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 129.27 | 128.70 | 128.75 | 128.59 | 128.66 | 162.99 | -20.7% |
| (!CLK * !D * QN) | 137.01 | 137.00 | 137.02 | 137.04 | 137.02 | 170.18 | -19.5% |
| (!CLK * D * !QN) | 112.24 | 112.11 | 112.23 | 112.24 | 112.24 | 138.53 | -19.0% |
| (!CLK * D * QN) | 135.38 | 134.92 | 134.92 | 134.76 | 134.92 | 170.18 | -20.4% |
| (CLK * !D * !QN) | 95.13 | 95.09 | 95.11 | 95.11 | 95.12 | 120.11 | -20.8% |
| (CLK * !D * QN) | 132.45 | 132.40 | 132.45 | 132.48 | 132.41 | 159.96 | -17.2% |
| (CLK * D * !QN) | 86.74 | 86.57 | 86.75 | 86.65 | 86.60 | 108.50 | -20.1% |
| (CLK * D * QN) | 140.36 | 140.36 | 140.38 | 140.37 | 140.37 | 175.14 | -19.9% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 20.0% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
