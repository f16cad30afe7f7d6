* ovlet latch asynchronous reset to output, $cell $output
* store 1 through the open latch, set the side state, then assert the reset
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vreset_b RESET_B 0 pwl(0 0 $release 0 $release_end $vdd $assert $vdd $assert_end 0)
v$gate_source $gate 0 pwl(0 $closed $open1 $closed $open1_end $open $close1 $open $close1_end $closed $data $closed $data_end $gate_level)
vd D 0 pwl(0 $vdd $data $vdd $data_end $data_level)

x1 $ports $cell
cload $output 0 $load$other_loads
.end
