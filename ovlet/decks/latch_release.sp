* ovlet latch reset release to output, $cell $output
* the reset holds the open latch at 0 with D high, then lets it go
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vreset_b RESET_B 0 pwl(0 0 $release 0 $release_end $vdd)
v$gate_source $gate 0 $gate_level
vd D 0 $data_level

x1 $ports $cell
cload $output 0 $load$other_loads
.end
