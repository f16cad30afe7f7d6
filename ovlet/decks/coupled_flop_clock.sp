* ovlet coupled flip-flop clock to output, $cell $output
* the reset clears the flop, the first clock edge stores 1 and the second stores 0
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vreset RESET_B 0 pwl(0 0 $release 0 $release_end $vdd)
vclk CLK 0 pwl(0 0 $rise1 0 $rise1_end $vdd $fall1 $vdd $fall1_end 0 $rise2 0 $rise2_end $vdd)
$data_sources

x1 $ports $cell
cground $output 0 $ground$neighbours$other_loads
.end
