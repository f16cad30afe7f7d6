* ovlet coupled latch gate to output, $cell $output
* store 0 with a full gate pulse, open on D high, close, then open on D low
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

v$gate_source $gate 0 pwl(0 $closed $open0 $closed $open0_end $open $close0 $open $close0_end $closed $open1 $closed $open1_end $open $close1 $open $close1_end $closed $open2 $closed $open2_end $open)
vd D 0 pwl(0 0 $data1 0 $data1_end $vdd $data2 $vdd $data2_end 0)$others

x1 $ports $cell
cground $output 0 $ground$neighbours$other_loads
.end
