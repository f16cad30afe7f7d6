* ovlet flip-flop asynchronous reset to output, $cell $output
* clear, store 1 with a clock edge, set the side state, then assert the reset
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

vreset RESET_B 0 pwl(0 0 $release 0 $release_end $vdd $assert $vdd $assert_end 0)
vclk CLK 0 pwl(0 0 $rise1 0 $rise1_end $vdd $fall1 $vdd $fall1_end $clock_level)
$data_sources

x1 $ports $cell
cload $output 0 $load$other_loads
.end
