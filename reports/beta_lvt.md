# Beta as measured, LVT (run 20261221-032309-619eec)

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 8.98e-07 | 3.37e-07 | 9.72e-14 | 9.73e-12 to 5.84e-11 |
| nmos | 20.00 | off | 5.81e-11 | 1.49e-11 | -6.77e-12 | 6.76e-23 to 8.06e-21 |
| pmos | 20.00 | on | 1e-06 | 3.76e-07 | 1.5e-13 | 9.76e-12 to 5.85e-11 |
| pmos | 20.00 | off | 5.68e-11 | 2.13e-11 | -2.38e-14 | 2.59e-21 to 1.56e-20 |
