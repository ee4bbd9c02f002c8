# Release library utmost_fin_SEQ_RVT_SS

Written by `scripts/release.sh SS rvt` from the build folder `SS_rvt/`. The table of the runs that measured each cell and variant was added later from the same
records by `python -m utmost_fin.release summary`; no cell was measured again for it.

This summary was written by the signoff step of `scripts/release.sh FF rvt` (11:18 UTC on 2026-12-21), not by `release.sh SS rvt`, and its Sources line is the stamp of that run's sources (commit ab01512), not of the sources that built this library. The library came from the cell runs of 08:58 to 09:08 UTC in the table below, before `cell/measure.py` changed in deac070, 3ea7078 and 6cae1f5, and its own sources were not recorded. The RVT libraries are built again, each with a record of its own sources, on the full tables.

Sources: `459f381fe763558a`
Verdict: `SIGNOFF PASS release_rvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_rvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-090330-bf3b0d | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-085950-003d68 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-085848-498218 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-085927-c637b0 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-090019-def0a6 | `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-090111-c4223b | `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-090142-b1a841 | `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-090837-7cb1ab | `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner SS --flavour rvt --jobs 7 --out build-release/SS_rvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | drawn | 20261221-090330-bf3b0d | same |
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-090330-bf3b0d | same |
| DFFHQNx1_ASAP7_75t_R | drawn | 20261221-085848-498218 | same |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-085950-003d68 | same |
| DFFHQNx1_ASAP7_75t_R__bulge_end | equivalent, sliced, egl_on, egl_off | 20261221-085848-498218 | same |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | equivalent, sliced, egl_on, egl_off | 20261221-085927-c637b0 | same |
| DFFLQNx2_ASAP7_75t_R | drawn | 20261221-090019-def0a6 | same |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-090019-def0a6 | same |
| DHLx1_ASAP7_75t_R | drawn | 20261221-090111-c4223b | same |
| DHLx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-090111-c4223b | same |
| ICGx2_ASAP7_75t_R | drawn | 20261221-090142-b1a841 | same |
| ICGx2_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-090142-b1a841 | same |
| SDFHx1_ASAP7_75t_R | drawn | 20261221-090837-7cb1ab | same |
| SDFHx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-090837-7cb1ab | same |

Second leakage simulation (run 20261221-091340-0ce33e): 44 of 44 states within 2% or 0.5 pW, worst +0.031% (DFFLQNx2_ASAP7_75t_R__all_neck7 (sliced), (!CLK * !D * QN)).
