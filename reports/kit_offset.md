# Kit leakage tables against the kit's models in ngspice

Written by `python -m utmost_fin.report.kit_offset` (run 20261220-213321-4c2cf5). Each state of each combinational cell of the kit's INVBUF and SIMPLE Liberty (RVT, TT) is an op of the kit's own netlist, VDD held at 0 V and VSS at -0.7 V, as in our cell leakage deck. The leakage is 0.7 V times the current that VDD and the inputs held high deliver, as the kit counts it.

| library | states | median error | lowest | highest |
|---|---|---|---|---|
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 74 | -27.5% | -33.6% | -18.5% |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 544 | -22.3% | -35.6% | -4.7% |

Over all 618 states the median error is -24.0% and the median of the absolute errors 24.0%.
