# EGL errors by contour family (run 20261220-023503-d5b726)

Written by `python -m utmost_fin.report.egl` (run 20261220-023503-d5b726) with the tables of runs nmos 20261220-020447-b0c650, pmos 20261220-020453-052530. 180 contours drawn in memory from base seed 7. Every figure below is in percent and comes from this run; the per contour values are in egl.csv and the histograms in egl.png.

## Ioff with Lon, against Iest off

| family | type | count | median | 5th percentile | 95th percentile | worst |
|---|---|---|---|---|---|---|
| near_rect | nmos | 30 | -0.041% | -0.079% | -0.011% | -0.083% |
| near_rect | pmos | 30 | -0.042% | -0.064% | -0.021% | -0.080% |
| neck | nmos | 30 | -0.619% | -1.480% | -0.238% | -1.749% |
| neck | pmos | 30 | -0.746% | -1.310% | -0.313% | -1.494% |
| bulge | nmos | 30 | -1.602% | -2.985% | -0.600% | -3.310% |
| bulge | pmos | 30 | -1.760% | -2.990% | -0.747% | -3.370% |

## Ion with Loff, against Iest on

| family | type | count | median | 5th percentile | 95th percentile | worst |
|---|---|---|---|---|---|---|
| near_rect | nmos | 30 | +0.007% | +0.002% | +0.013% | +0.014% |
| near_rect | pmos | 30 | +0.009% | +0.005% | +0.014% | +0.018% |
| neck | nmos | 30 | +0.087% | +0.035% | +0.200% | +0.225% |
| neck | pmos | 30 | +0.155% | +0.066% | +0.269% | +0.304% |
| bulge | nmos | 30 | +0.307% | +0.109% | +0.639% | +0.664% |
| bulge | pmos | 30 | +0.415% | +0.175% | +0.751% | +0.838% |
