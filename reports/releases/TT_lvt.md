# Release library utmost_fin_SEQ_LVT_TT

Written by `scripts/release.sh TT lvt` from the build folder `TT_lvt/`.

Sources: `fb8f87850d8b5fe9`
Verdict: `SIGNOFF PASS release_lvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_lvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | 20261221-154855-d0cce8 | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt` |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | 20261221-154608-e0b6b7 | `utmost-fin cell DFFHQNx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt` |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | 20261221-154641-ffe17d | `utmost-fin cell DFFLQNx2_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt` |
| DHLx1_ASAP7_75t_L__all_neck7 | 20261221-154716-71c123 | `utmost-fin cell DHLx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt` |
| ICGx2_ASAP7_75t_L__all_neck7 | 20261221-154739-334090 | `utmost-fin cell ICGx2_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt` |
| SDFHx1_ASAP7_75t_L__all_neck7 | 20261221-155256-542c76 | `utmost-fin cell SDFHx1_ASAP7_75t_L --distort all=neck:7 --corner TT --flavour lvt --jobs 7 --out build-release/TT_lvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_L | drawn | 20261221-154855-d0cce8 | same |
| DFFASRHQNx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-154855-d0cce8 | same |
| DFFHQNx1_ASAP7_75t_L | drawn | 20261221-154608-e0b6b7 | same |
| DFFHQNx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-154608-e0b6b7 | same |
| DFFLQNx2_ASAP7_75t_L | drawn | 20261221-154641-ffe17d | same |
| DFFLQNx2_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-154641-ffe17d | same |
| DHLx1_ASAP7_75t_L | drawn | 20261221-154716-71c123 | same |
| DHLx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-154716-71c123 | same |
| ICGx2_ASAP7_75t_L | drawn | 20261221-154739-334090 | same |
| ICGx2_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-154739-334090 | same |
| SDFHx1_ASAP7_75t_L | drawn | 20261221-155256-542c76 | same |
| SDFHx1_ASAP7_75t_L__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-155256-542c76 | same |

Second leakage simulation (run 20261221-155721-f67213): 36 of 36 states within 2% or 0.5 pW, worst -0.020% (SDFHx1_ASAP7_75t_L__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).
