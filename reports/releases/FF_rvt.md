# Release library utmost_fin_SEQ_RVT_FF

Written by `scripts/release.sh FF rvt` from the build folder `FF_rvt/`. The table of the runs that measured each cell and variant was added later from the same
records by `python -m utmost_fin.release summary`; no cell was measured again for it.

Sources: `6470f356fcddcb75`
Verdict: `SIGNOFF PASS release_rvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_rvt.toml`. The cell records and the runs that wrote them:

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

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | drawn | 20261221-102959-52499b | same |
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-102959-52499b | same |
| DFFHQNx1_ASAP7_75t_R | drawn | 20261221-081725-53afb5 | same |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-081821-89578a | same |
| DFFHQNx1_ASAP7_75t_R__bulge_end | equivalent, sliced, egl_on, egl_off | 20261221-081725-53afb5 | same |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | equivalent, sliced, egl_on, egl_off | 20261221-081801-68c92f | same |
| DFFLQNx2_ASAP7_75t_R | drawn | 20261221-082726-93e5da | same |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-082726-93e5da | same |
| DHLx1_ASAP7_75t_R | drawn | 20261221-082816-4c5e55 | same |
| DHLx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-082816-4c5e55 | same |
| ICGx2_ASAP7_75t_R | drawn | 20261221-085403-e3f510 | same |
| ICGx2_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-085403-e3f510 | same |
| SDFHx1_ASAP7_75t_R | drawn | 20261221-105953-2c2b68 | same |
| SDFHx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-105953-2c2b68 | same |

Second leakage simulation (run 20261221-111822-336315): 44 of 44 states within 2% or 0.5 pW, worst -0.146% (DFFASRHQNx1_ASAP7_75t_R (drawn), (CLK * D * RESETN * !SETN * !QN)).
