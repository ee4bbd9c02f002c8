* {title}: VDD at {vdd} V and VSS at {vss} V
.include {models}
.option {options}temp={temp} tnom=25
{netlist}
xdut {ports} {cell}
vvss VSS 0 {vss}
vvdd VDD 0 {vdd}
{sources}
{nodesets}
.end
