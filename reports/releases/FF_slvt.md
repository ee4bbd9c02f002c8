# Release library utmost_fin_SEQ_SLVT_FF

Written by `scripts/release.sh FF slvt` from the build folder `FF_slvt/`.

Sources: `444277663da2104f`
Verdict: `SIGNOFF PASS release_slvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_slvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-163224-9e943c | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt` |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-163019-0350e3 | `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt` |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-163044-3a76ca | `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt` |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-163113-c37618 | `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt` |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-163132-49dec4 | `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt` |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-163503-92fbe5 | `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL | drawn | 20261221-163224-9e943c | same |
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163224-9e943c | same |
| DFFHQNx1_ASAP7_75t_SL | drawn | 20261221-163019-0350e3 | same |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163019-0350e3 | same |
| DFFLQNx2_ASAP7_75t_SL | drawn | 20261221-163044-3a76ca | same |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163044-3a76ca | same |
| DHLx1_ASAP7_75t_SL | drawn | 20261221-163113-c37618 | same |
| DHLx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163113-c37618 | same |
| ICGx2_ASAP7_75t_SL | drawn | 20261221-163132-49dec4 | same |
| ICGx2_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163132-49dec4 | same |
| SDFHx1_ASAP7_75t_SL | drawn | 20261221-163503-92fbe5 | same |
| SDFHx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-163503-92fbe5 | same |

Second leakage simulation (run 20261221-163820-b6288e): 36 of 36 states within 2% or 0.5 pW, worst -0.009% (ICGx2_ASAP7_75t_SL__all_neck7 (sliced), (!CLK * !ENA * !SE * !GCLK)).
