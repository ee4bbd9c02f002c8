# EGL errors by contour family, SLVT (run 20261221-032310-9616fe)

Written by `python -m utmost_fin.report.egl --flavour slvt` (run 20261221-032310-9616fe) with the tables of runs nmos 20261221-032252-a4a746, pmos 20261221-032258-ae4e21. 180 contours drawn in memory from base seed 7. Every figure below is in percent and comes from this run; the per contour values are in egl_slvt.csv and the histograms in egl_slvt.png.

## Ioff with Lon, against Iest off

| family | type | count | median | 5th percentile | 95th percentile | worst |
|---|---|---|---|---|---|---|
| near_rect | nmos | 30 | -0.050% | -0.097% | -0.014% | -0.101% |
| near_rect | pmos | 30 | -0.043% | -0.065% | -0.022% | -0.082% |
| neck | nmos | 30 | -0.709% | -1.642% | -0.276% | -1.914% |
| neck | pmos | 30 | -0.758% | -1.327% | -0.319% | -1.515% |
| bulge | nmos | 30 | -2.104% | -4.112% | -0.770% | -4.474% |
| bulge | pmos | 30 | -1.838% | -3.128% | -0.772% | -3.532% |

## Ion with Loff, against Iest on

| family | type | count | median | 5th percentile | 95th percentile | worst |
|---|---|---|---|---|---|---|
| near_rect | nmos | 30 | +0.005% | +0.001% | +0.010% | +0.010% |
| near_rect | pmos | 30 | +0.008% | +0.004% | +0.012% | +0.015% |
| neck | nmos | 30 | +0.064% | +0.026% | +0.145% | +0.164% |
| neck | pmos | 30 | +0.131% | +0.056% | +0.226% | +0.255% |
| bulge | nmos | 30 | +0.233% | +0.082% | +0.493% | +0.508% |
| bulge | pmos | 30 | +0.363% | +0.152% | +0.661% | +0.739% |
