* ovlet leakage, $cell $state
* set the state with the inputs, then hold every input still and read every node
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

$sources

x1 $ports $cell
.end
