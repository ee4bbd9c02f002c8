# Mapped counter

Written by `python -m utmost_fin.mapping liberty/utmost_fin_SEQ_RVT_TT.lib liberty/utmost_fin_SEQ_RVT_FF.lib liberty/utmost_fin_SEQ_RVT_SS.lib liberty/utmost_fin_SEQ_LVT_TT.lib liberty/utmost_fin_SEQ_LVT_FF.lib liberty/utmost_fin_SEQ_LVT_SS.lib liberty/utmost_fin_SEQ_SLVT_TT.lib liberty/utmost_fin_SEQ_SLVT_FF.lib liberty/utmost_fin_SEQ_SLVT_SS.lib --out build/counter --markdown reports/counter.md`.

The 4-bit counter (sta/counter.v) mapped by Yosys and timed by OpenSTA at a 1000 ps clock, run 20261221-170416-40b597.

| library | our flops | kit cells | register setup slack (ps) | register hold slack (ps) | max_transition, max_capacitance violations |
|---|---|---|---|---|---|
| utmost_fin_SEQ_RVT_TT.lib | 4 DFFHQNx1_ASAP7_75t_R | 16 | 853.0 | 75.0 | 0, 0 |
| utmost_fin_SEQ_RVT_FF.lib | 4 DFFHQNx1_ASAP7_75t_R | 16 | 896.4 | 53.0 | 0, 0 |
| utmost_fin_SEQ_RVT_SS.lib | 4 DFFHQNx1_ASAP7_75t_R | 16 | 772.1 | 112.9 | 0, 0 |
| utmost_fin_SEQ_LVT_TT.lib | 4 DFFHQNx1_ASAP7_75t_L | 16 | 889.4 | 56.9 | 0, 0 |
| utmost_fin_SEQ_LVT_FF.lib | 4 DFFHQNx1_ASAP7_75t_L | 16 | 917.5 | 42.4 | 0, 0 |
| utmost_fin_SEQ_LVT_SS.lib | 4 DFFHQNx1_ASAP7_75t_L | 16 | 838.9 | 82.3 | 0, 0 |
| utmost_fin_SEQ_SLVT_TT.lib | 4 DFFHQNx1_ASAP7_75t_SL | 16 | 909.5 | 45.1 | 0, 0 |
| utmost_fin_SEQ_SLVT_FF.lib | 4 DFFHQNx1_ASAP7_75t_SL | 16 | 928.2 | 35.6 | 0, 0 |
| utmost_fin_SEQ_SLVT_SS.lib | 4 DFFHQNx1_ASAP7_75t_SL | 16 | 872.8 | 62.3 | 0, 0 |
