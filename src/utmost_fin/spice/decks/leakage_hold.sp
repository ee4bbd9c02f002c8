* {title}: VDD at 0 V and VSS at -Vdd, Gear integration
.include {models}
.option temp={temp} tnom=25 method=gear
{netlist}
xdut {ports} {cell}
vvss VSS 0 {vss}
vvdd VDD 0 0
{sources}
{initial}
.end
