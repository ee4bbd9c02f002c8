# Corner transfer, RVT

Written by `python -m utmost_fin.report.corners build reports/corners.md --jobs 1` (run 20261221-093443-ce06a2). The device tables are those of runs nmos FF 20261221-093019-6d1ce1, nmos SS 20261221-093021-23a20b, nmos TT 20261221-081253-d8ae32, pmos FF 20261221-093021-a81e54, pmos SS 20261221-093022-9f2241, pmos TT 20261221-081255-82ad7d.

Le and NFINe are solved at each corner from that corner's tables. The TT equivalent is the device solved at TT and simulated unchanged at FF or SS, which is what one equivalent per device would give a library of every corner. Its errors, Ion / Ioff, are against the sliced device at that corner, and the device gate is Ion 5%, Ioff 5% or 1 pA.

## Verdict

Over the 42 committed cases, Le moves by at most 0.240 nm and NFINe by at most 0.21% from TT to FF or SS. The TT equivalent meets the device gate at FF and at SS in every case, the worst FF off -0.53% (bulge_nmos_f2_s1), FF on -0.09% (bulge_pmos_f2_s1), SS off +0.88% (bulge_nmos_f2_s1), SS on +0.14% (bulge_nmos_f2_s1). 

At FF the TT equivalents of DFFHQNx1_ASAP7_75t_R__all_neck7 pass the cell gate, worst leakage -0.212% ((!CLK * D * !QN)) and worst arc -0.175% (CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF). At SS the TT equivalents of DFFHQNx1_ASAP7_75t_R__all_neck7 pass the cell gate, worst leakage +0.176% ((CLK * !D * QN)) and worst arc -0.181% (CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF).

So one equivalent per device, solved at TT, would pass the claim gate at every corner for these cases.
Each library is still built from equivalents solved at its own corner.

## Tables

- nmos at FF: alpha_on/alpha_off is not monotonic in L and peaks at 27.00 nm inside the span, so a contour whose current ratio lies above the ratio at the span's end has two solutions.
- No committed case has a second solution at any corner (every solve has one root in the span).

## Devices

| case | type | fins | Le TT / FF / SS (nm) | NFINe TT / FF / SS | TT equivalent at FF | TT equivalent at SS | own equivalent at FF | own equivalent at SS |
|---|---|---|---|---|---|---|---|---|
| bulge_end | nmos | 1 | 20.946 / 20.784 / 21.018 | 0.9940 / 0.9927 / 0.9941 | -0.06% / -0.43% | +0.11% / +0.68% | -0.00% / -0.00% | -0.00% / -0.00% |
| bulge_nmos_f1_s1 | nmos | 1 | 24.174 / 24.174 / 24.174 | 1.0000 / 1.0000 / 1.0000 | +0.00% / +0.00% | +0.00% / +0.00% | +0.00% / +0.00% | -0.00% / +0.00% |
| bulge_nmos_f1_s5 | nmos | 1 | 21.100 / 20.978 / 21.156 | 0.9958 / 0.9948 / 0.9960 | -0.04% / -0.31% | +0.08% / +0.50% | -0.00% / +0.00% | -0.00% / +0.00% |
| bulge_nmos_f2_s1 | nmos | 2 | 21.517 / 21.278 / 21.620 | 1.9857 / 1.9815 / 1.9863 | -0.07% / -0.53% | +0.14% / +0.88% | -0.00% / -0.00% | -0.00% / -0.00% |
| bulge_nmos_f2_s5 | nmos | 2 | 20.864 / 20.721 / 20.930 | 1.9892 / 1.9868 / 1.9893 | -0.05% / -0.39% | +0.10% / +0.61% | -0.00% / +0.00% | -0.00% / +0.00% |
| bulge_nmos_f3_s1 | nmos | 3 | 21.379 / 21.194 / 21.458 | 2.9824 / 2.9775 / 2.9829 | -0.06% / -0.43% | +0.11% / +0.69% | -0.00% / +0.00% | -0.00% / +0.00% |
| bulge_nmos_f3_s5 | nmos | 3 | 20.933 / 20.885 / 20.956 | 2.9950 / 2.9938 / 2.9952 | -0.02% / -0.13% | +0.03% / +0.21% | -0.00% / +0.00% | -0.00% / +0.00% |
| bulge_pmos_f1_s1 | pmos | 1 | 25.657 / 25.657 / 25.657 | 1.0000 / 1.0000 / 1.0000 | -0.00% / +0.00% | -0.00% / +0.00% | -0.00% / +0.00% | -0.00% / -0.00% |
| bulge_pmos_f1_s5 | pmos | 1 | 21.431 / 21.404 / 21.461 | 0.9942 / 0.9944 / 0.9945 | -0.07% / -0.36% | +0.06% / +0.20% | -0.00% / +0.00% | -0.00% / -0.00% |
| bulge_pmos_f2_s1 | pmos | 2 | 21.446 / 21.411 / 21.484 | 1.9858 / 1.9862 / 1.9866 | -0.09% / -0.47% | +0.07% / +0.25% | -0.00% / +0.00% | -0.00% / -0.00% |
| bulge_pmos_f2_s5 | pmos | 2 | 20.823 / 20.810 / 20.838 | 1.9944 / 1.9945 / 1.9947 | -0.04% / -0.19% | +0.03% / +0.10% | -0.00% / -0.00% | -0.00% / +0.00% |
| bulge_pmos_f3_s1 | pmos | 3 | 20.907 / 20.885 / 20.931 | 2.9860 / 2.9864 / 2.9867 | -0.06% / -0.31% | +0.05% / +0.17% | -0.00% / -0.00% | -0.00% / -0.00% |
| bulge_pmos_f3_s5 | pmos | 3 | 20.518 / 20.509 / 20.529 | 2.9939 / 2.9941 / 2.9942 | -0.03% / -0.14% | +0.02% / +0.08% | -0.00% / -0.00% | -0.00% / +0.00% |
| bulge_three_fin | nmos | 3 | 21.674 / 21.474 / 21.755 | 2.9828 / 2.9774 / 2.9835 | -0.05% / -0.42% | +0.11% / +0.68% | -0.00% / +0.00% | -0.00% / -0.00% |
| double_bulge_three_fin | nmos | 3 | 20.381 / 20.363 / 20.391 | 2.9978 / 2.9973 / 2.9978 | -0.01% / -0.06% | +0.01% / +0.10% | -0.00% / -0.00% | -0.00% / +0.00% |
| near_rect_nmos_f1_s1 | nmos | 1 | 20.346 / 20.346 / 20.346 | 1.0000 / 1.0000 / 1.0000 | -0.00% / -0.00% | -0.00% / -0.00% | +0.00% / -0.00% | +0.00% / +0.00% |
| near_rect_nmos_f1_s5 | nmos | 1 | 20.388 / 20.385 / 20.390 | 0.9999 / 0.9999 / 0.9999 | -0.00% / -0.01% | +0.00% / +0.02% | -0.00% / +0.00% | -0.00% / +0.00% |
| near_rect_nmos_f2_s1 | nmos | 2 | 20.206 / 20.205 / 20.206 | 2.0000 / 2.0000 / 2.0000 | -0.00% / -0.00% | +0.00% / +0.00% | -0.00% / +0.00% | -0.00% / +0.00% |
| near_rect_nmos_f2_s5 | nmos | 2 | 20.323 / 20.321 / 20.324 | 1.9998 / 1.9998 / 1.9998 | -0.00% / -0.01% | +0.00% / +0.01% | -0.00% / -0.00% | -0.00% / -0.00% |
| near_rect_nmos_f3_s1 | nmos | 3 | 20.345 / 20.344 / 20.345 | 2.9999 / 2.9999 / 2.9999 | -0.00% / -0.00% | +0.00% / +0.00% | -0.00% / -0.00% | -0.00% / -0.00% |
| near_rect_nmos_f3_s5 | nmos | 3 | 20.265 / 20.263 / 20.266 | 2.9998 / 2.9998 / 2.9998 | -0.00% / -0.01% | +0.00% / +0.01% | -0.00% / -0.00% | -0.00% / -0.00% |
| near_rect_pmos_f1_s1 | pmos | 1 | 20.215 / 20.215 / 20.215 | 1.0000 / 1.0000 / 1.0000 | +0.00% / +0.00% | +0.00% / +0.00% | -0.00% / +0.00% | +0.00% / +0.00% |
| near_rect_pmos_f1_s5 | pmos | 1 | 20.364 / 20.364 / 20.365 | 0.9999 / 0.9999 / 0.9999 | -0.00% / -0.01% | +0.00% / +0.00% | -0.00% / +0.00% | -0.00% / -0.00% |
| near_rect_pmos_f2_s1 | pmos | 2 | 20.274 / 20.274 / 20.274 | 1.9999 / 1.9999 / 1.9999 | -0.00% / -0.00% | +0.00% / +0.00% | -0.00% / -0.00% | -0.00% / +0.00% |
| near_rect_pmos_f2_s5 | pmos | 2 | 20.384 / 20.384 / 20.385 | 1.9999 / 1.9999 / 1.9999 | -0.00% / -0.01% | +0.00% / +0.00% | -0.00% / +0.00% | -0.00% / -0.00% |
| near_rect_pmos_f3_s1 | pmos | 3 | 20.245 / 20.244 / 20.246 | 2.9996 / 2.9996 / 2.9996 | -0.00% / -0.01% | +0.00% / +0.01% | -0.00% / -0.00% | -0.00% / +0.00% |
| near_rect_pmos_f3_s5 | pmos | 3 | 20.326 / 20.325 / 20.327 | 2.9997 / 2.9997 / 2.9997 | -0.00% / -0.01% | +0.00% / +0.00% | -0.00% / -0.00% | -0.00% / +0.00% |
| neck_nmos_f1_s1 | nmos | 1 | 17.515 / 17.515 / 17.515 | 1.0000 / 1.0000 / 1.0000 | -0.00% / -0.00% | -0.00% / -0.00% | +0.00% / -0.00% | -0.00% / -0.00% |
| neck_nmos_f1_s5 | nmos | 1 | 18.798 / 18.759 / 18.825 | 0.9979 / 0.9977 / 0.9980 | -0.02% / -0.20% | +0.04% / +0.32% | -0.00% / -0.00% | -0.00% / -0.00% |
| neck_nmos_f2_s1 | nmos | 2 | 19.007 / 18.978 / 19.027 | 1.9970 / 1.9966 / 1.9970 | -0.02% / -0.14% | +0.03% / +0.23% | -0.00% / +0.00% | -0.00% / -0.00% |
| neck_nmos_f2_s5 | nmos | 2 | 19.359 / 19.349 / 19.365 | 1.9990 / 1.9989 / 1.9991 | -0.00% / -0.04% | +0.01% / +0.07% | -0.00% / -0.00% | -0.00% / -0.00% |
| neck_nmos_f3_s1 | nmos | 3 | 19.062 / 19.040 / 19.077 | 2.9968 / 2.9963 / 2.9968 | -0.01% / -0.10% | +0.02% / +0.17% | -0.00% / -0.00% | -0.00% / -0.00% |
| neck_nmos_f3_s5 | nmos | 3 | 19.003 / 18.961 / 19.032 | 2.9938 / 2.9930 / 2.9940 | -0.02% / -0.20% | +0.04% / +0.33% | -0.00% / +0.00% | -0.00% / -0.00% |
| neck_pmos_f1_s1 | pmos | 1 | 18.317 / 18.317 / 18.317 | 1.0000 / 1.0000 / 1.0000 | +0.00% / +0.00% | +0.00% / +0.00% | +0.00% / -0.00% | +0.00% / -0.00% |
| neck_pmos_f1_s5 | pmos | 1 | 18.744 / 18.721 / 18.767 | 0.9964 / 0.9964 / 0.9967 | -0.05% / -0.39% | +0.04% / +0.19% | -0.00% / +0.00% | -0.00% / +0.00% |
| neck_pmos_f2_s1 | pmos | 2 | 18.815 / 18.803 / 18.827 | 1.9960 / 1.9961 / 1.9964 | -0.03% / -0.20% | +0.02% / +0.10% | -0.00% / -0.00% | -0.00% / +0.00% |
| neck_pmos_f2_s5 | pmos | 2 | 18.862 / 18.839 / 18.885 | 1.9930 / 1.9930 / 1.9936 | -0.05% / -0.38% | +0.04% / +0.18% | -0.00% / -0.00% | -0.00% / -0.00% |
| neck_pmos_f3_s1 | pmos | 3 | 18.974 / 18.964 / 18.985 | 2.9950 / 2.9950 / 2.9954 | -0.02% / -0.17% | +0.02% / +0.08% | -0.00% / +0.00% | -0.00% / -0.00% |
| neck_pmos_f3_s5 | pmos | 3 | 18.457 / 18.436 / 18.478 | 2.9901 / 2.9901 / 2.9909 | -0.05% / -0.36% | +0.04% / +0.18% | -0.00% / +0.00% | -0.00% / -0.00% |
| neck_right | nmos | 3 | 18.385 / 18.339 / 18.420 | 2.9920 / 2.9911 / 2.9921 | -0.03% / -0.27% | +0.06% / +0.43% | -0.00% / -0.00% | -0.00% / +0.00% |
| pmos_neck_two_fin | pmos | 2 | 18.714 / 18.694 / 18.735 | 1.9937 / 1.9937 / 1.9942 | -0.05% / -0.35% | +0.04% / +0.17% | -0.00% / +0.00% | -0.00% / -0.00% |
| short_three_fin | nmos | 3 | 17.129 / 17.129 / 17.130 | 2.9999 / 2.9998 / 2.9999 | -0.00% / -0.01% | +0.00% / +0.01% | -0.00% / -0.00% | -0.00% / -0.00% |

## Cell

The same deck on each netlist at the corner: every leakage state and every point of the delay and slew grid. The cell gate is leakage 5% or 1 pW, delay and slew 5% or 2 ps.

| corner | variant | measured in runs | points | worst leakage | worst arc | result |
|---|---|---|---|---|---|---|
| FF | TT equivalent | 20261221-093018-d166a2 | 108 | -0.212% ((!CLK * D * !QN)) | -0.175% (CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF) | pass |
| FF | FF equivalent | 20261221-093018-d166a2 | 108 | +0.209% ((CLK * !D * QN)) | -0.223% (CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF) | pass |
| SS | TT equivalent | 20261221-093018-d166a2 | 108 | +0.176% ((CLK * !D * QN)) | -0.181% (CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF) | pass |
| SS | SS equivalent | 20261221-093018-d166a2 | 108 | +0.012% ((CLK * !D * QN)) | -0.134% (CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF) | pass |
