* ovlet constraint probe, $cell $title
* $sequence
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

$sources

x1 $ports $cell
$loads
.end
