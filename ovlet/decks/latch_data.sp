* ovlet transparent latch data to output, $cell $output
* open the latch on D low, then move D up and down while it stays open
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

v$gate_source $gate 0 pwl(0 $closed $open0 $closed $open0_end $open)
vd D 0 pwl(0 0 $rise 0 $rise_end $vdd $fall $vdd $fall_end 0)$others

x1 $ports $cell
cload $output 0 $load$other_loads
.end
