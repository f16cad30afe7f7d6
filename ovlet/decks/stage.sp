* ovlet stage mode, $title
* each region is the cell between its cut and its outputs, its cut driven by recorded waveforms
.lib cornerMOSlv.lib $section
$regions
.option $options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0

* the reference's 50 % crossing is the victim input's 50 % crossing
vref REF 0 pwl($reference)
$drivers
$nets
.nodeset $nodesets
.end
