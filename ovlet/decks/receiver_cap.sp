* ovlet receiver capacitance, D of $flop and A of $inverter
* a ramp source moves the net up and then down with only the receivers on it
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vnet NET 0 pwl($ramp)
$receivers
.end
