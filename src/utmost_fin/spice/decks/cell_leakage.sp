* {title}: VDD held at 0 V and VSS at -Vdd, so I(VDD) resolves to fA
.include {models}
.option gmin=1e-18 abstol=1e-13 temp={temp} tnom=25
{netlist}
xdut {ports} {cell}
vvss VSS 0 {vss}
vvdd VDD 0 0
{sources}
{nodesets}
.end
