# Release library utmost_fin_SEQ_LVT_TT

Written by `scripts/release.sh TT lvt` from the build folder `TT_lvt/`.

Sources: `2bfb9ccf72c8973e`
Verdict: `SIGNOFF PASS release_tt_lvt: 4 passed; not applicable: lock, spec, rebuilt, goals, faults`

Signoff ran `signoff/release_tt_lvt.toml`. The cells and the runs that built them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-035044-c98213 | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 6 --out build-release/TT_lvt` |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-034431-b08807 | `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 6 --out build-release/TT_lvt` |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-034542-8366ae | `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 6 --out build-release/TT_lvt` |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-034702-363e9a | `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 6 --out build-release/TT_lvt` |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-034751-7f7c8f | `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 6 --out build-release/TT_lvt` |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-035959-eaeedb | `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 6 --out build-release/TT_lvt` |

Second leakage simulation (run 20261221-040849-2af13b): 36 of 36 states within 2% or 0.5 pW, worst -0.020% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).
