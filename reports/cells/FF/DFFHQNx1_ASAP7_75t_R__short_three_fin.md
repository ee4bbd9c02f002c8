# DFFHQNx1_ASAP7_75t_R__short_three_fin at FF

Run 20261221-111813-99adcc: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt`

- MN11 = short_three_fin: Le 17.129 nm, NFINe 2.9998, Lon 17.133 nm, Loff 17.129 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.06% (144.3 against 144.3 pW) | (!CLK * !D * QN) | 7.26 pW at (CLK * !D * QN) | 6.99 pW | pass |
| arcs | -0.00% (36.68 against 36.68 ps) | CLK>QN:rising_edge fall_delay_ps at 5 ps, 1.44 fF | 1.8 ps at CLK>QN:rising_edge fall_slew_ps at 80 ps, 11.52 fF | 3.22 ps | pass |
| egl_on against sliced | leakage +0.07%, arcs -0.00% | | | | not gated |
| egl_off against sliced | leakage +0.10%, arcs -0.00% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 129.27 | 129.01 | 129.03 | 129.02 | 129.02 | 162.99 | -20.7% |
| (!CLK * !D * QN) | 137.01 | 144.33 | 144.25 | 144.32 | 144.24 | 170.18 | -19.5% |
| (!CLK * D * !QN) | 112.24 | 112.07 | 112.08 | 112.08 | 112.09 | 138.53 | -19.0% |
| (!CLK * D * QN) | 135.38 | 142.64 | 142.64 | 142.63 | 142.65 | 170.18 | -20.4% |
| (CLK * !D * !QN) | 95.13 | 94.95 | 94.93 | 94.99 | 95.02 | 120.11 | -20.8% |
| (CLK * !D * QN) | 132.45 | 139.64 | 139.71 | 139.64 | 139.65 | 159.96 | -17.2% |
| (CLK * D * !QN) | 86.74 | 86.49 | 86.49 | 86.49 | 86.54 | 108.50 | -20.1% |
| (CLK * D * QN) | 140.36 | 147.61 | 147.61 | 147.61 | 147.62 | 175.14 | -19.9% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib: median 20.0% over 8 states (limit 25%). DFFHQNx1_ASAP7_75t_R and its variants keep their leakage groups.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
