* ovlet ECSM playback
* a source made from the table's crossing times drives the net's capacitor and the two receivers
.lib cornerMOSlv.lib $section
$netlist
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

* the reference's 50 % crossing is the table's time origin
vref REF 0 pwl($reference)
vnet NET 0 pwl($waveform)
cnet NET 0 $cap
$receivers
.end
