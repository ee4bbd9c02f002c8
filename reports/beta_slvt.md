# Beta as measured, SLVT (run 20261221-032319-6c87f4)

| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |
|---|---|---|---|---|---|---|
| nmos | 20.00 | on | 8.43e-07 | 3.16e-07 | 7.06e-14 | 1.03e-11 to 6.21e-11 |
| nmos | 20.00 | off | 4.31e-10 | 1.62e-10 | 5.99e-12 | 1.37e-19 to 8.22e-19 |
| pmos | 20.00 | on | 9.66e-07 | 3.62e-07 | 1.18e-13 | 1.08e-11 to 6.48e-11 |
| pmos | 20.00 | off | 6.14e-10 | 2.31e-10 | 6.4e-13 | 2.96e-19 to 1.77e-18 |
