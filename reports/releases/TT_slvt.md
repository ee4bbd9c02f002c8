# Release library utmost_fin_SEQ_SLVT_TT

Written by `scripts/release.sh TT slvt` from the build folder `TT_slvt/`.

Sources: `ba7fa89dabe4a697`
Verdict: `SIGNOFF PASS release_tt_slvt: 4 passed; not applicable: lock, spec, rebuilt, goals, faults`

Signoff ran `signoff/release_tt_slvt.toml`. The cells and the runs that built them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-045257-a617c9 | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 8 --out build-release/TT_slvt` |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-045246-57dbc0 | `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 8 --out build-release/TT_slvt` |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-045250-8e090e | `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 8 --out build-release/TT_slvt` |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-045252-922921 | `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 8 --out build-release/TT_slvt` |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-045254-b33a20 | `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 8 --out build-release/TT_slvt` |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-045300-c0afcf | `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 8 --out build-release/TT_slvt` |

Second leakage simulation (run 20261221-045752-8d29e8): 36 of 36 states within 2% or 0.5 pW, worst -0.003% (DFFASRHQNx1_ASAP7_75t_SL__all_neck7 (sliced), (CLK * !D * !RESETN * SETN * QN)).
