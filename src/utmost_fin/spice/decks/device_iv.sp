* device I-V: drain held at 0 V, other terminals shifted to keep the bias
.include {models}
* abstol 1e-16 sent pmos_rvt at 22 nm, NFIN 4 (off) into gmin and source stepping and
* a transient op that did not end. tests/test_gates.py holds 1e-13 to 1e-16 where both converge.
.option gmin=1e-18 abstol=1e-13 temp={temp} tnom=25
vd d 0 0
vg g 0 {gate}
vs s 0 {source}
vb b 0 {source}
{devices}
.end
