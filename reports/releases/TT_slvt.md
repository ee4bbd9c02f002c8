# Release library utmost_fin_SEQ_SLVT_TT

Written by `scripts/release.sh TT slvt` from the build folder `TT_slvt/`.

Sources: `a8803890b9abfc37`
Verdict: `SIGNOFF PASS release_slvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_slvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-162404-3d9ec9 | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt` |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | 20261221-162155-0a92ec | `utmost-fin cell DFFHQNx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt` |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | 20261221-162219-332e2d | `utmost-fin cell DFFLQNx2_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt` |
| DHLx1_ASAP7_75t_SL__all_neck7 | 20261221-162247-62e20d | `utmost-fin cell DHLx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt` |
| ICGx2_ASAP7_75t_SL__all_neck7 | 20261221-162308-c16baa | `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt` |
| SDFHx1_ASAP7_75t_SL__all_neck7 | 20261221-162642-32d9a2 | `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_SL | drawn | 20261221-162404-3d9ec9 | same |
| DFFASRHQNx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-162404-3d9ec9 | same |
| DFFHQNx1_ASAP7_75t_SL | drawn | 20261221-162155-0a92ec | same |
| DFFHQNx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-162155-0a92ec | same |
| DFFLQNx2_ASAP7_75t_SL | drawn | 20261221-162219-332e2d | same |
| DFFLQNx2_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-162219-332e2d | same |
| DHLx1_ASAP7_75t_SL | drawn | 20261221-162247-62e20d | same |
| DHLx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-162247-62e20d | same |
| ICGx2_ASAP7_75t_SL | drawn | 20261221-162308-c16baa | same |
| ICGx2_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-162308-c16baa | same |
| SDFHx1_ASAP7_75t_SL | drawn | 20261221-162642-32d9a2 | same |
| SDFHx1_ASAP7_75t_SL__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-162642-32d9a2 | same |

Second leakage simulation (run 20261221-162948-c9ade0): 36 of 36 states within 2% or 0.5 pW, worst -0.003% (DFFASRHQNx1_ASAP7_75t_SL__all_neck7 (sliced), (CLK * !D * !RESETN * SETN * QN)).
