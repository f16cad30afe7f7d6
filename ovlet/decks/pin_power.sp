* ovlet input pin energy, $cell $pin
* the pin rises then falls while the other inputs hold every output still
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

$sources

x1 $ports $cell
.end
