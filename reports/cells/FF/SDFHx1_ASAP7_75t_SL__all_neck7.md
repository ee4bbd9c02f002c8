# SDFHx1_ASAP7_75t_SL__all_neck7 at FF

Run 20261221-163503-92fbe5: `utmost-fin cell SDFHx1_ASAP7_75t_SL --distort all=neck:7 --corner FF --flavour slvt --jobs 7 --out build-release/FF_slvt`

- M0 = neck7_M0: Le 18.988 nm, NFINe 1.9971, Lon 19.119 nm, Loff 18.998 nm
- M1 = neck7_M1: Le 18.774 nm, NFINe 1.9974, Lon 18.891 nm, Loff 18.783 nm
- M2 = neck7_M2: Le 18.743 nm, NFINe 2.9962, Lon 18.856 nm, Loff 18.752 nm
- M3 = neck7_M3: Le 19.369 nm, NFINe 2.9985, Lon 19.414 nm, Loff 19.373 nm
- M4 = neck7_M4: Le 19.285 nm, NFINe 2.9981, Lon 19.342 nm, Loff 19.289 nm
- M5 = neck7_M5: Le 18.895 nm, NFINe 2.9951, Lon 19.039 nm, Loff 18.906 nm
- M6 = neck7_M6: Le 18.815 nm, NFINe 2.9963, Lon 18.924 nm, Loff 18.823 nm
- M7 = neck7_M7: Le 18.903 nm, NFINe 0.9981, Lon 19.074 nm, Loff 18.916 nm
- M8 = neck7_M8: Le 18.500 nm, NFINe 0.9981, Lon 18.667 nm, Loff 18.512 nm
- M9 = neck7_M9: Le 19.097 nm, NFINe 0.9990, Lon 19.187 nm, Loff 19.104 nm
- M10 = neck7_M10: Le 19.287 nm, NFINe 0.9991, Lon 19.368 nm, Loff 19.293 nm
- M11 = neck7_M11: Le 18.844 nm, NFINe 0.9990, Lon 18.933 nm, Loff 18.851 nm
- M12 = neck7_M12: Le 18.795 nm, NFINe 0.9983, Lon 18.945 nm, Loff 18.807 nm
- M13 = neck7_M13: Le 18.629 nm, NFINe 0.9989, Lon 18.729 nm, Loff 18.637 nm
- M14 = neck7_M14: Le 18.774 nm, NFINe 0.9985, Lon 18.905 nm, Loff 18.784 nm
- M15 = neck7_M15: Le 18.896 nm, NFINe 2.9958, Lon 19.021 nm, Loff 18.905 nm
- M16 = neck7_M16: Le 19.226 nm, NFINe 1.9979, Lon 19.286 nm, Loff 19.233 nm
- M17 = neck7_M17: Le 19.190 nm, NFINe 1.9979, Lon 19.250 nm, Loff 19.197 nm
- M18 = neck7_M18: Le 18.835 nm, NFINe 2.9946, Lon 18.937 nm, Loff 18.846 nm
- M19 = neck7_M19: Le 19.050 nm, NFINe 2.9950, Lon 19.144 nm, Loff 19.060 nm
- M20 = neck7_M20: Le 19.230 nm, NFINe 2.9973, Lon 19.280 nm, Loff 19.235 nm
- M21 = neck7_M21: Le 19.391 nm, NFINe 2.9983, Lon 19.423 nm, Loff 19.394 nm
- M22 = neck7_M22: Le 19.432 nm, NFINe 2.9982, Lon 19.466 nm, Loff 19.436 nm
- M23 = neck7_M23: Le 18.706 nm, NFINe 0.9972, Lon 18.866 nm, Loff 18.723 nm
- M24 = neck7_M24: Le 19.292 nm, NFINe 0.9991, Lon 19.343 nm, Loff 19.298 nm
- M25 = neck7_M25: Le 18.453 nm, NFINe 0.9976, Lon 18.589 nm, Loff 18.467 nm
- M26 = neck7_M26: Le 18.923 nm, NFINe 0.9966, Lon 19.114 nm, Loff 18.944 nm
- M27 = neck7_M27: Le 19.227 nm, NFINe 0.9986, Lon 19.304 nm, Loff 19.236 nm
- M28 = neck7_M28: Le 19.172 nm, NFINe 0.9992, Lon 19.218 nm, Loff 19.177 nm
- M29 = neck7_M29: Le 18.913 nm, NFINe 0.9984, Lon 19.000 nm, Loff 18.922 nm
- M30 = neck7_M30: Le 19.428 nm, NFINe 0.9990, Lon 19.485 nm, Loff 19.434 nm
- M31 = neck7_M31: Le 19.396 nm, NFINe 2.9971, Lon 19.451 nm, Loff 19.402 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.04% (1.033e+04 against 1.032e+04 pW) | (CLK * D * SE * !SI * QN) | 1.95e+03 pW at (!CLK * !D * !SE * SI * !QN) | 762 pW | pass |
| arcs | -0.21% (11.27 against 11.29 ps) | CLK>QN:rising_edge fall_slew_ps at 80 ps, 0.72 fF | 0.892 ps at CLK>QN:rising_edge fall_delay_ps at 80 ps, 11.52 fF | 2.77 ps | pass |
| egl_on against sliced | leakage -1.56%, arcs -0.06% | | | | not gated |
| egl_off against sliced | leakage +0.04%, arcs -0.50% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !D * !SE * !SI * !QN) | 12029.43 | 13701.85 | 13700.18 | 13523.02 | 13702.13 | 19063.20 | -36.9% |
| (!CLK * !D * !SE * !SI * QN) | 10551.33 | 12151.11 | 12149.00 | 11990.19 | 12151.83 | 17768.30 | -40.6% |
| (!CLK * !D * !SE * SI * !QN) | 13287.93 | 15237.88 | 15235.87 | 15033.60 | 15238.29 | 21420.00 | -38.0% |
| (!CLK * !D * !SE * SI * QN) | 11809.46 | 13687.05 | 13685.33 | 13500.40 | 13687.32 | 20125.10 | -41.3% |
| (!CLK * !D * SE * !SI * !QN) | 12051.41 | 13742.57 | 13740.21 | 13550.50 | 13743.33 | 18754.40 | -35.7% |
| (!CLK * !D * SE * !SI * QN) | 10573.30 | 12191.94 | 12190.77 | 12017.55 | 12192.39 | 17459.50 | -39.4% |
| (!CLK * !D * SE * SI * !QN) | 11834.36 | 13378.70 | 13377.26 | 13235.63 | 13379.11 | 17039.30 | -30.5% |
| (!CLK * !D * SE * SI * QN) | 13127.52 | 14989.99 | 14988.65 | 14803.40 | 14990.36 | 20128.30 | -34.8% |
| (!CLK * D * !SE * !SI * !QN) | 11762.54 | 13337.81 | 13336.14 | 13185.72 | 13338.31 | 17274.60 | -31.9% |
| (!CLK * D * !SE * !SI * QN) | 13055.68 | 14949.11 | 14947.58 | 14753.48 | 14949.56 | 20363.60 | -35.9% |
| (!CLK * D * !SE * SI * !QN) | 11728.95 | 13297.70 | 13295.86 | 13146.18 | 13298.26 | 17223.30 | -31.9% |
| (!CLK * D * !SE * SI * QN) | 13022.10 | 14908.99 | 14907.28 | 14713.94 | 14909.52 | 20312.30 | -35.9% |
| (!CLK * D * SE * !SI * !QN) | 13310.18 | 15122.08 | 15119.98 | 14921.63 | 15122.31 | 21111.60 | -37.0% |
| (!CLK * D * SE * !SI * QN) | 11831.73 | 13571.17 | 13569.13 | 13388.41 | 13571.47 | 19816.80 | -40.3% |
| (!CLK * D * SE * SI * !QN) | 11835.91 | 13379.97 | 13378.54 | 13236.94 | 13380.38 | 17040.90 | -30.5% |
| (!CLK * D * SE * SI * QN) | 13129.07 | 14991.27 | 14989.91 | 14804.70 | 14991.64 | 20129.90 | -34.8% |
| (CLK * !D * !SE * !SI * !QN) | 10027.11 | 11296.13 | 11295.21 | 11185.42 | 11296.31 | 14819.10 | -32.3% |
| (CLK * !D * !SE * !SI * QN) | 8688.93 | 10199.33 | 10197.05 | 10044.74 | 10199.65 | 14627.60 | -40.6% |
| (CLK * !D * !SE * SI * !QN) | 10029.01 | 11297.97 | 11297.08 | 11187.26 | 11298.13 | 14821.40 | -32.3% |
| (CLK * !D * !SE * SI * QN) | 8835.14 | 10376.46 | 10376.66 | 10219.22 | 10376.93 | 14894.70 | -40.7% |
| (CLK * !D * SE * !SI * !QN) | 10048.96 | 11253.25 | 11252.27 | 11151.15 | 11253.43 | 14510.10 | -30.7% |
| (CLK * !D * SE * !SI * QN) | 8710.81 | 10160.48 | 10159.78 | 10012.97 | 10160.88 | 14318.60 | -39.2% |
| (CLK * !D * SE * SI * !QN) | 8780.92 | 9854.30 | 9853.06 | 9759.87 | 9855.00 | 12724.60 | -31.0% |
| (CLK * !D * SE * SI * QN) | 9858.29 | 11569.44 | 11569.11 | 11396.74 | 11569.51 | 16505.80 | -40.3% |
| (CLK * D * !SE * !SI * !QN) | 8758.35 | 9895.58 | 9894.01 | 9792.23 | 9896.00 | 13033.00 | -32.8% |
| (CLK * D * !SE * !SI * QN) | 9836.35 | 11612.40 | 11612.03 | 11431.14 | 11612.46 | 16814.80 | -41.5% |
| (CLK * D * !SE * SI * !QN) | 8761.01 | 9898.01 | 9896.43 | 9794.89 | 9898.62 | 13036.10 | -32.8% |
| (CLK * D * !SE * SI * QN) | 9838.59 | 11614.51 | 11614.18 | 11433.29 | 11614.60 | 16817.60 | -41.5% |
| (CLK * D * SE * !SI * !QN) | 10051.04 | 11255.13 | 11254.33 | 11152.97 | 11255.38 | 14512.50 | -30.7% |
| (CLK * D * SE * !SI * QN) | 8857.39 | 10328.02 | 10323.96 | 10178.81 | 10328.21 | 14585.90 | -39.3% |
| (CLK * D * SE * SI * !QN) | 8783.10 | 9856.58 | 9855.07 | 9761.87 | 9857.17 | 12727.30 | -31.0% |
| (CLK * D * SE * SI * QN) | 9860.53 | 11571.61 | 11571.29 | 11398.93 | 11571.69 | 16508.60 | -40.3% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib: median 35.9% over 32 states (limit 25%). The leakage groups of SDFHx1_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
