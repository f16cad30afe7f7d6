* ovlet coupled clock gate clock to gated clock, $cell $output
* the enable is high while the clock is low, so the gated clock follows one clock pulse
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vclk CLK 0 pwl(0 0 $rise 0 $rise_end $vdd $fall $vdd $fall_end 0)
vgate GATE 0 $vdd

x1 $ports $cell
cground $output 0 $ground$neighbours$other_loads
.end
