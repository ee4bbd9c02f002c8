# DFFHQNx1_ASAP7_75t_R__bulge_end at TT

Run 20261220-165931-b1a3fa: `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --jobs 4 --out build-release`

- MN7 = bulge_end: Le 20.946 nm, NFINe 0.9940, Lon 21.399 nm, Loff 21.030 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | -0.07% (189.2 against 189.3 pW) | (!CLK * !D * !QN) | 0.893 pW at (!CLK * D * QN) | 9.32 pW | pass |
| arcs | -0.09% (18.58 against 18.6 ps) | CLK>QN:rising_edge rise_slew_ps at 5 ps, 0.72 fF | 0.313 ps at CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF | 5.97 ps | pass |
| egl_on against sliced | leakage -0.16%, arcs -0.01% | | | | not gated |
| egl_off against sliced | leakage -0.06%, arcs -0.20% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !QN) | 190.08 | 189.17 | 189.30 | 189.00 | 189.20 | 260.15 | -26.9% |
| (!CLK * !D * QN) | 163.16 | 163.11 | 163.14 | 163.23 | 163.15 | 231.71 | -29.6% |
| (!CLK * D * !QN) | 174.83 | 174.79 | 174.84 | 174.84 | 174.83 | 230.67 | -24.2% |
| (!CLK * D * QN) | 187.30 | 186.40 | 186.40 | 186.13 | 186.40 | 260.53 | -28.1% |
| (CLK * !D * !QN) | 170.53 | 170.58 | 170.62 | 170.60 | 170.56 | 224.47 | -24.0% |
| (CLK * !D * QN) | 146.29 | 146.34 | 146.30 | 146.27 | 146.29 | 205.31 | -28.7% |
| (CLK * D * !QN) | 144.26 | 144.25 | 144.32 | 144.29 | 144.26 | 192.23 | -25.0% |
| (CLK * D * QN) | 159.61 | 159.63 | 159.63 | 159.63 | 159.62 | 232.82 | -31.4% |

Drawn against the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: median 27.5% over 8 states (limit 25%). The leakage groups of DFFHQNx1_ASAP7_75t_R and its variants are left out of the library.
