* ogrin bench {cell} at process {process}
.lib {models} {process}
{subckt}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
{sources}
{loads}
xdut {connections} {cell}
.option {options}
.end
