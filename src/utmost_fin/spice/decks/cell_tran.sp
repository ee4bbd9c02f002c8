* {title}
.include {models}
.option temp={temp} tnom=25
{netlist}
xdut {ports} {cell}
vvss VSS 0 0
vvdd VDD 0 {vdd}
{sources}
{loads}
.end
