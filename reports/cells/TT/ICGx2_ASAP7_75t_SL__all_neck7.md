# ICGx2_ASAP7_75t_SL__all_neck7 at TT

Run 20261221-162308-c16baa: `utmost-fin cell ICGx2_ASAP7_75t_SL --distort all=neck:7 --corner TT --flavour slvt --jobs 7 --out build-release/TT_slvt`

- M0 = neck7_M0: Le 19.003 nm, NFINe 1.9974, Lon 19.118 nm, Loff 19.014 nm
- M1 = neck7_M1: Le 18.787 nm, NFINe 1.9977, Lon 18.890 nm, Loff 18.796 nm
- M2 = neck7_M2: Le 18.756 nm, NFINe 2.9966, Lon 18.855 nm, Loff 18.764 nm
- M3 = neck7_M3: Le 19.374 nm, NFINe 2.9987, Lon 19.414 nm, Loff 19.378 nm
- M4 = neck7_M4: Le 19.240 nm, NFINe 0.9993, Lon 19.301 nm, Loff 19.245 nm
- M5 = neck7_M5: Le 18.777 nm, NFINe 0.9981, Lon 18.944 nm, Loff 18.791 nm
- M6 = neck7_M6: Le 18.747 nm, NFINe 0.9988, Lon 18.851 nm, Loff 18.756 nm
- M7 = neck7_M7: Le 19.017 nm, NFINe 2.9958, Lon 19.141 nm, Loff 19.028 nm
- M8 = neck7_M8: Le 18.570 nm, NFINe 2.9958, Lon 18.694 nm, Loff 18.580 nm
- M9 = neck7_M9: Le 19.123 nm, NFINe 2.9976, Lon 19.194 nm, Loff 19.129 nm
- M10 = neck7_M10: Le 19.354 nm, NFINe 2.9982, Lon 19.409 nm, Loff 19.359 nm
- M11 = neck7_M11: Le 18.949 nm, NFINe 2.9976, Lon 19.019 nm, Loff 18.955 nm
- M12 = neck7_M12: Le 18.836 nm, NFINe 2.9962, Lon 18.948 nm, Loff 18.846 nm
- M13 = neck7_M13: Le 18.684 nm, NFINe 2.9968, Lon 18.779 nm, Loff 18.692 nm
- M14 = neck7_M14: Le 18.737 nm, NFINe 1.9953, Lon 18.845 nm, Loff 18.755 nm
- M15 = neck7_M15: Le 18.810 nm, NFINe 1.9950, Lon 18.925 nm, Loff 18.829 nm
- M16 = neck7_M16: Le 19.255 nm, NFINe 2.9970, Lon 19.302 nm, Loff 19.263 nm
- M17 = neck7_M17: Le 19.244 nm, NFINe 2.9971, Lon 19.289 nm, Loff 19.252 nm
- M18 = neck7_M18: Le 18.889 nm, NFINe 0.9982, Lon 18.972 nm, Loff 18.903 nm
- M19 = neck7_M19: Le 19.032 nm, NFINe 0.9981, Lon 19.119 nm, Loff 19.047 nm
- M20 = neck7_M20: Le 19.155 nm, NFINe 0.9989, Lon 19.204 nm, Loff 19.163 nm
- M21 = neck7_M21: Le 19.395 nm, NFINe 2.9983, Lon 19.422 nm, Loff 19.400 nm
- M22 = neck7_M22: Le 19.426 nm, NFINe 1.9987, Lon 19.456 nm, Loff 19.432 nm
- M23 = neck7_M23: Le 18.808 nm, NFINe 1.9949, Lon 18.926 nm, Loff 18.828 nm
- M24 = neck7_M24: Le 19.324 nm, NFINe 1.9985, Lon 19.358 nm, Loff 19.330 nm
- M25 = neck7_M25: Le 18.440 nm, NFINe 1.9949, Lon 18.557 nm, Loff 18.460 nm
- M26 = neck7_M26: Le 19.065 nm, NFINe 2.9923, Lon 19.184 nm, Loff 19.085 nm
- M27 = neck7_M27: Le 19.313 nm, NFINe 2.9967, Lon 19.363 nm, Loff 19.322 nm

| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |
|---|---|---|---|---|---|
| leakage | +0.01% (2.451e+04 against 2.451e+04 pW) | (!CLK * ENA * SE * !GCLK) | 3.68e+03 pW at (CLK * !ENA * !SE * GCLK) | 1.66e+03 pW | pass |
| arcs | -0.19% (5.613 against 5.624 ps) | CLK>GCLK:combinational rise_slew_ps at 5 ps, 0.72 fF | 0.569 ps at CLK>GCLK:combinational fall_delay_ps at 80 ps, 11.52 fF | 2 ps | pass |
| egl_on against sliced | leakage -0.94%, arcs -0.07% | | | | not gated |
| egl_off against sliced | leakage +0.01%, arcs -0.32% | | | | not gated |

## Leakage (pW)

| state | drawn | equivalent | sliced | egl_on | egl_off | kit | drawn against kit |
|---|---|---|---|---|---|---|---|
| (!CLK * !ENA * !SE * !GCLK) | 22221.99 | 24676.64 | 24674.32 | 24446.89 | 24677.76 | 32888.00 | -32.4% |
| (!CLK * !ENA * SE * !GCLK) | 23847.39 | 26563.42 | 26561.57 | 26313.01 | 26563.93 | 36133.30 | -34.0% |
| (!CLK * ENA * !SE * !GCLK) | 23945.56 | 26722.13 | 26720.81 | 26469.91 | 26722.32 | 36276.40 | -34.0% |
| (!CLK * ENA * SE * !GCLK) | 22097.82 | 24513.96 | 24511.60 | 24291.86 | 24514.99 | 33893.80 | -34.8% |
| (CLK * !ENA * !SE * !GCLK) | 25130.05 | 28066.68 | 28065.11 | 27818.80 | 28067.36 | 36955.70 | -32.0% |
| (CLK * !ENA * !SE * GCLK) | 29598.92 | 33282.02 | 33281.85 | 32991.83 | 33282.00 | 44277.20 | -33.2% |
| (CLK * !ENA * SE * !GCLK) | 26653.00 | 29729.72 | 29728.02 | 29485.78 | 29730.22 | 36919.20 | -27.8% |
| (CLK * !ENA * SE * GCLK) | 26525.84 | 29916.43 | 29914.41 | 29654.22 | 29917.07 | 37328.90 | -28.9% |
| (CLK * ENA * !SE * !GCLK) | 26751.21 | 29888.28 | 29887.22 | 29642.70 | 29888.49 | 37062.20 | -27.8% |
| (CLK * ENA * !SE * GCLK) | 26623.99 | 30074.96 | 30073.71 | 29811.10 | 30075.35 | 37471.90 | -28.9% |
| (CLK * ENA * SE * !GCLK) | 24904.27 | 27681.28 | 27679.17 | 27465.75 | 27682.34 | 34681.50 | -28.2% |
| (CLK * ENA * SE * GCLK) | 24776.85 | 27867.67 | 27865.36 | 27633.84 | 27868.98 | 35090.70 | -29.4% |

Drawn against the kit's asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib: median 30.7% over 12 states (limit 25%). The leakage groups of ICGx2_ASAP7_75t_SL and its variants are left out of the library.

Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice is an instance with its own 1 mOhm drain and source resistors, and the reading then moves with the linear solver alone. `reports/leakage_frames.md` reads the worst states of the sliced variants both ways.
