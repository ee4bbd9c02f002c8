# Release library utmost_fin_SEQ_RVT_FF

Written by `scripts/release.sh FF rvt` from the build folder `FF_rvt/`.

Sources: `6470f356fcddcb75`
Verdict: `SIGNOFF PASS release_rvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_rvt.toml`. The cells and the runs that built them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-111818-1f0883 | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-111813-3de60a | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-111812-8e8ed0 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-111813-99adcc | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-111815-e2ffc0 | `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-111816-032fe0 | `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-111817-d24e0e | `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-111819-a03f5f | `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner FF --flavour rvt --jobs 8 --out build-release/FF_rvt` |

Second leakage simulation (run 20261221-111822-336315): 44 of 44 states within 2% or 0.5 pW, worst -0.146% (DFFASRHQNx1_ASAP7_75t_R (drawn), (CLK * D * RESETN * !SETN * !QN)).
