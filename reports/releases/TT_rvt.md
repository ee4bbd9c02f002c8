# Release library utmost_fin_SEQ_RVT_TT

Written by `scripts/release.sh TT rvt` from the build folder `TT_rvt/`.

Sources: `efd4edfe806d97ac`
Verdict: `SIGNOFF PASS release_tt_rvt: 4 passed; not applicable: lock, spec, rebuilt, goals, faults`

Signoff ran `signoff/release_tt_rvt.toml`. The cells and the runs that built them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-041710-c9cddd | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-041300-4095c1 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-041149-242bbb | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-041234-3f8571 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-041334-451100 | `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-041430-282adf | `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-041506-1fb8d8 | `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-042253-1898a4 | `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 8 --out build-release/TT_rvt` |

Second leakage simulation (run 20261221-042859-1c6233): 44 of 44 states within 2% or 0.5 pW, worst +0.281% (DFFLQNx2_ASAP7_75t_R__all_neck7 (sliced), (!CLK * !D * QN)).
