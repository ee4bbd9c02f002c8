# Release library utmost_fin_SEQ_SLVT_SS

Written by `scripts/release.sh SS slvt` from the build folder `SS_slvt/`.

Sources: `39f23033361890ba`
Verdict: `SIGNOFF PASS release_slvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_slvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-164100-ad861b | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt` |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-163846-80c251 | `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt` |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-163911-b9a757 | `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt` |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-163941-22b65f | `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt` |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-164001-750643 | `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt` |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-164411-d88e66 | `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner SS --flavour slvt --jobs 7 --out build-release/SS_slvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL | drawn | 20261221-164100-ad861b | same |
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-164100-ad861b | same |
| DFFHQNx1_ASAP7_75t_SL | drawn | 20261221-163846-80c251 | same |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163846-80c251 | same |
| DFFLQNx2_ASAP7_75t_SL | drawn | 20261221-163911-b9a757 | same |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163911-b9a757 | same |
| DHLx1_ASAP7_75t_SL | drawn | 20261221-163941-22b65f | same |
| DHLx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163941-22b65f | same |
| ICGx2_ASAP7_75t_SL | drawn | 20261221-164001-750643 | same |
| ICGx2_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-164001-750643 | same |
| SDFHx1_ASAP7_75t_SL | drawn | 20261221-164411-d88e66 | same |
| SDFHx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-164411-d88e66 | same |

Second leakage simulation (run 20261221-164704-5dd618): 36 of 36 states within 2% or 0.5 pW, worst -0.001% (SDFHx1_ASAP7_75t_SL__all_neck7 (sliced), (CLK * !D * !SE * !SI * QN)).
