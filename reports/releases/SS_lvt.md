# Release library utmost_fin_SEQ_LVT_SS

Written by `scripts/release.sh SS lvt` from the build folder `SS_lvt/`.

Sources: `c484a385ffa6d378`
Verdict: `SIGNOFF PASS release_lvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_lvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-160953-460aa4 | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt` |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-160718-867871 | `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt` |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-160751-4082f5 | `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt` |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-160828-84486f | `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt` |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-160849-0ca111 | `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt` |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-161321-0986c6 | `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner SS --flavour lvt --jobs 7 --out build-release/SS_lvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L | drawn | 20261221-160953-460aa4 | same |
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160953-460aa4 | same |
| DFFHQNx1_ASAP7_75t_L | drawn | 20261221-160718-867871 | same |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160718-867871 | same |
| DFFLQNx2_ASAP7_75t_L | drawn | 20261221-160751-4082f5 | same |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160751-4082f5 | same |
| DHLx1_ASAP7_75t_L | drawn | 20261221-160828-84486f | same |
| DHLx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160828-84486f | same |
| ICGx2_ASAP7_75t_L | drawn | 20261221-160849-0ca111 | same |
| ICGx2_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160849-0ca111 | same |
| SDFHx1_ASAP7_75t_L | drawn | 20261221-161321-0986c6 | same |
| SDFHx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-161321-0986c6 | same |

Second leakage simulation (run 20261221-161706-81ffd2): 36 of 36 states within 2% or 0.5 pW, worst +0.006% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).
