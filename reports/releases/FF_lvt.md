# Release library utmost_fin_SEQ_LVT_FF

Written by `scripts/release.sh FF lvt` from the build folder `FF_lvt/`.

Sources: `44aaff7233c8a58c`
Verdict: `SIGNOFF PASS release_lvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_lvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-160030-86e8fd | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt` |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-155801-062d07 | `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt` |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-155831-141bac | `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt` |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-155900-414df7 | `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt` |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-155921-8d3835 | `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt` |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-160334-e5ecde | `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner FF --flavour lvt --jobs 7 --out build-release/FF_lvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L | drawn | 20261221-160030-86e8fd | same |
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160030-86e8fd | same |
| DFFHQNx1_ASAP7_75t_L | drawn | 20261221-155801-062d07 | same |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-155801-062d07 | same |
| DFFLQNx2_ASAP7_75t_L | drawn | 20261221-155831-141bac | same |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-155831-141bac | same |
| DHLx1_ASAP7_75t_L | drawn | 20261221-155900-414df7 | same |
| DHLx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-155900-414df7 | same |
| ICGx2_ASAP7_75t_L | drawn | 20261221-155921-8d3835 | same |
| ICGx2_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-155921-8d3835 | same |
| SDFHx1_ASAP7_75t_L | drawn | 20261221-160334-e5ecde | same |
| SDFHx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-160334-e5ecde | same |

Second leakage simulation (run 20261221-160643-927693): 36 of 36 states within 2% or 0.5 pW, worst +0.031% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (!CLK * !D * !SE * SI * !QN)).
