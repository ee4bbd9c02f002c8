# Release library utmost_fin_SEQ_RVT_TT

Written by `scripts/release.sh TT rvt` from the build folder `TT_rvt/`. The table of the runs that measured each cell and variant was added later from the same
records by `python -m utmost_fin.release summary`; no cell was measured again for it.

This summary was written by the signoff step of `scripts/release.sh FF rvt` (11:18 UTC on 2026-12-21), not by `release.sh TT rvt`, and its Sources line is the stamp of that run's sources (commit ab01512), not of the sources that built this library. The library came from the cell runs of 09:14 to 09:23 UTC in the table below, before `cell/measure.py` changed in deac070, 3ea7078 and 6cae1f5, and its own sources were not recorded. The RVT libraries are built again, each with a record of its own sources, on the full tables.

Sources: `ef63d657c820192c`
Verdict: `SIGNOFF PASS release_rvt: 5 passed; not applicable: spec, rebuilt, goals, faults`

Signoff ran `signoff/release_rvt.toml`. The cell records and the runs that wrote them:

| cell record | run | command |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | 20261221-091853-ee934b | `utmost-fin cell DFFASRHQNx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | 20261221-091517-4364fe | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| DFFHQNx1_ASAP7_75t_R__bulge_end | 20261221-091418-9e6fd5 | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | 20261221-091456-c9a22f | `utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | 20261221-091546-6e26aa | `utmost-fin cell DFFLQNx2_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| DHLx1_ASAP7_75t_R__all_neck7 | 20261221-091631-52cf34 | `utmost-fin cell DHLx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| ICGx2_ASAP7_75t_R__all_neck7 | 20261221-091703-04d8d7 | `utmost-fin cell ICGx2_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |
| SDFHx1_ASAP7_75t_R__all_neck7 | 20261221-092338-1939e8 | `utmost-fin cell SDFHx1_ASAP7_75t_R --distort all=neck:7 --corner TT --flavour rvt --jobs 7 --out build-release/TT_rvt` |

A cell run reads a variant from the cache when an earlier run measured it, so the run of a record need not be the one that measured it. The runs that measured each cell and variant:

| cell or variant | results | measured in run | leakage measured in run |
|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | drawn | 20261221-091853-ee934b | same |
| DFFASRHQNx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-091853-ee934b | same |
| DFFHQNx1_ASAP7_75t_R | drawn | 20261221-091418-9e6fd5 | same |
| DFFHQNx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-091517-4364fe | same |
| DFFHQNx1_ASAP7_75t_R__bulge_end | equivalent, sliced, egl_on, egl_off | 20261221-091418-9e6fd5 | same |
| DFFHQNx1_ASAP7_75t_R__short_three_fin | equivalent, sliced, egl_on, egl_off | 20261221-091456-c9a22f | same |
| DFFLQNx2_ASAP7_75t_R | drawn | 20261221-091546-6e26aa | same |
| DFFLQNx2_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-091546-6e26aa | same |
| DHLx1_ASAP7_75t_R | drawn | 20261221-091631-52cf34 | same |
| DHLx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-091631-52cf34 | same |
| ICGx2_ASAP7_75t_R | drawn | 20261221-091703-04d8d7 | same |
| ICGx2_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-091703-04d8d7 | same |
| SDFHx1_ASAP7_75t_R | drawn | 20261221-092338-1939e8 | same |
| SDFHx1_ASAP7_75t_R__all_neck7 | equivalent, sliced, egl_on, egl_off | 20261221-092338-1939e8 | same |

Second leakage simulation (run 20261221-092831-d18d33): 44 of 44 states within 2% or 0.5 pW, worst +0.281% (DFFLQNx2_ASAP7_75t_R__all_neck7 (sliced), (!CLK * !D * QN)).
