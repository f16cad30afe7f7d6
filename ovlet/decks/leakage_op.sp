* ovlet leakage at the operating point, $cell $state
* the inputs are still and every node starts from where the setting transient left it
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

$sources

x1 $ports $cell
.nodeset $nodeset
.end
