* {title}: the op at the start is seeded by the written state, then the inputs move
.include {models}
.option temp={temp} tnom=25
{netlist}
xdut {ports} {cell}
vvss VSS 0 0
vvdd VDD 0 {vdd}
{sources}
{loads}
{nodesets}
.end
