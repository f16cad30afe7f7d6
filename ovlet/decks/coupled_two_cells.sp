* ovlet coupled victim $cell $output beside $neighbour driven on the left line
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0
$sources

x1 $ports $cell
x2 $neighbour_ports $neighbour

* victim net
cground $output 0 $ground
cleft $output nleft $coupling_left
cright $output nright $coupling_right
vright nright 0 0

* neighbour net
cleftground nleft 0 $neighbour_ground
cleftright nleft nright $neighbour_right$other_loads
.end
