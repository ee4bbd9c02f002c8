# EGL errors by contour family, LVT (run 20261221-032301-f3d0e3)

Written by `python -m utmost_fin.report.egl --flavour lvt` (run 20261221-032301-f3d0e3) with the tables of runs nmos 20261221-032241-c5f66c, pmos 20261221-032247-4947be. 180 contours drawn in memory from base seed 7. Every figure below is in percent and comes from this run; the per contour values are in egl_lvt.csv and the histograms in egl_lvt.png.

## Ioff with Lon, against Iest off

| family | type | count | median | 5th percentile | 95th percentile | worst |
|---|---|---|---|---|---|---|
| near_rect | nmos | 30 | -0.056% | -0.109% | -0.015% | -0.114% |
| near_rect | pmos | 30 | -0.043% | -0.066% | -0.022% | -0.083% |
| neck | nmos | 30 | -0.805% | -1.876% | -0.313% | -2.188% |
| neck | pmos | 30 | -0.772% | -1.353% | -0.324% | -1.545% |
| bulge | nmos | 30 | -2.318% | -4.487% | -0.856% | -4.876% |
| bulge | pmos | 30 | -1.843% | -3.133% | -0.779% | -3.534% |

## Ion with Loff, against Iest on

| family | type | count | median | 5th percentile | 95th percentile | worst |
|---|---|---|---|---|---|---|
| near_rect | nmos | 30 | +0.006% | +0.002% | +0.011% | +0.011% |
| near_rect | pmos | 30 | +0.009% | +0.004% | +0.013% | +0.017% |
| neck | nmos | 30 | +0.072% | +0.029% | +0.164% | +0.186% |
| neck | pmos | 30 | +0.143% | +0.061% | +0.247% | +0.279% |
| bulge | nmos | 30 | +0.259% | +0.091% | +0.545% | +0.562% |
| bulge | pmos | 30 | +0.389% | +0.164% | +0.706% | +0.788% |
