* ovlet latch gate to output, $cell $output
* store 0 with a full gate pulse, open on D high, close, then open on D low
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vgate GATE 0 pwl(0 0 $open0 0 $open0_end $vdd $close0 $vdd $close0_end 0 $open1 0 $open1_end $vdd $close1 $vdd $close1_end 0 $open2 0 $open2_end $vdd)
vd D 0 pwl(0 0 $data1 0 $data1_end $vdd $data2 $vdd $data2_end 0)

x1 $ports $cell
cload $output 0 $load
.end
