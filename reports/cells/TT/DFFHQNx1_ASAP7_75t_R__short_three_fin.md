# DFFHQNx1_ASAP7_75t_R__short_three_fin at TT

Run 20261220-170311-a0b113: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --jobs 4 --out build-release`

- MN11 = short_three_fin: Le 17.129 nm, NFINe 2.9999, Lon 17.133 nm, Loff 17.130 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.05% (159.1 against 159.2 pW) | (CLK * !D * QN) | 12.9 pW at (CLK * !D * QN) | 7.96 pW | pass |
| arcs | -0.00% (19.3 against 19.3 ps) | CLK>QN:rising_edge fall_slew_ps at 10 ps, 0.72 fF | 2.97 ps at CLK>QN:rising_edge fall_slew_ps at 5 ps, 11.52 fF | 4.47 ps | pass |
| egl_on against sliced | leakage -0.07%, arcs -0.00% | | | | not gated |
| egl_off against sliced | leakage -0.07%, arcs -0.00% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 190.08 | 190.03 | 190.12 | 189.98 | 189.99 | 260.15 | -26.9% |
| (!CLK * !D * QN) | 163.16 | 175.97 | 175.96 | 175.90 | 175.93 | 231.71 | -29.6% |
| (!CLK * D * !QN) | 174.83 | 174.71 | 174.73 | 174.73 | 174.73 | 230.67 | -24.2% |
| (!CLK * D * QN) | 187.30 | 200.10 | 200.10 | 200.09 | 200.10 | 260.53 | -28.1% |
| (CLK * !D * !QN) | 170.53 | 170.45 | 170.47 | 170.47 | 170.50 | 224.47 | -24.0% |
| (CLK * !D * QN) | 146.29 | 159.11 | 159.19 | 159.10 | 159.13 | 205.31 | -28.7% |
| (CLK * D * !QN) | 144.26 | 144.25 | 144.18 | 144.19 | 144.19 | 192.23 | -25.0% |
| (CLK * D * QN) | 159.61 | 172.41 | 172.42 | 172.39 | 172.41 | 232.82 | -31.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.5% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_R and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
