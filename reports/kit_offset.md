# Kit leakage tables against the kit's models in ngspice

Written by `python -m utmost_fin.report.kit_offset` (run 20261221-155851-aae1cf). Each state of each combinational cell of the kit's INVBUF and SIMPLE Liberty (each flavour at TT, FF and SS) is an op of the kit's own netlist at the corner's supply and temperature, VDD held at 0 V and VSS at -Vdd, as in our cell leakage deck. The leakage is Vdd times the current that VDD and the inputs held high deliver, as the kit counts it.

| library | states | median error | lowest | highest |
|---|---|---|---|---|
| asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz | 74 | -35.9% | -43.3% | -25.1% |
| asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz | 74 | -25.3% | -40.7% | -16.0% |
| asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz | 74 | -32.7% | -44.0% | -20.6% |
| asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz | 74 | -19.6% | -25.1% | -13.7% |
| asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz | 74 | -24.4% | -40.8% | -16.1% |
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 74 | -27.5% | -33.6% | -18.5% |
| asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz | 74 | -36.5% | -45.3% | -25.1% |
| asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz | 74 | -24.9% | -40.0% | -15.5% |
| asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz | 74 | -32.2% | -43.9% | -20.4% |
| asap7sc7p5t_SIMPLE_LVT_FF_nldm_211120.lib.gz | 544 | -33.4% | -43.4% | -15.2% |
| asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz | 544 | -24.9% | -40.7% | -12.5% |
| asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz | 544 | -32.7% | -44.0% | -14.4% |
| asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz | 544 | -21.4% | -49.8% | -1.3% |
| asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz | 544 | -23.9% | -40.8% | -12.9% |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 544 | -22.3% | -35.6% | -4.7% |
| asap7sc7p5t_SIMPLE_SLVT_FF_nldm_211120.lib.gz | 544 | -36.6% | -45.3% | -15.0% |
| asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz | 544 | -24.5% | -40.0% | -12.3% |
| asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz | 544 | -32.2% | -43.9% | -14.0% |

| flavour | corner | states | median error | median of the absolute errors |
|---|---|---|---|---|
| RVT | TT | 618 | -24.0% | 24.0% |
| LVT | TT | 618 | -32.7% | 32.7% |
| SLVT | TT | 618 | -32.2% | 32.2% |
| RVT | FF | 618 | -21.4% | 21.4% |
| LVT | FF | 618 | -33.4% | 33.4% |
| SLVT | FF | 618 | -36.6% | 36.6% |
| RVT | SS | 618 | -23.9% | 23.9% |
| LVT | SS | 618 | -24.9% | 24.9% |
| SLVT | SS | 618 | -24.5% | 24.5% |
