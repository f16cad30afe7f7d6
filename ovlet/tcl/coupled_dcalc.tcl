# usage: sta -no_init -no_splash -exit coupled_dcalc.tcl, with OVLET_LIBS, OVLET_VERILOG, OVLET_TOP,
# OVLET_SPEF, OVLET_PIN_CAP_INCLUDED (0 or 1), OVLET_INPUT, OVLET_SLEW (ns), OVLET_FROM and OVLET_TO
foreach path $env(OVLET_LIBS) {
    read_liberty $path
}
read_verilog $env(OVLET_VERILOG)
link_design $env(OVLET_TOP)

if {$env(OVLET_PIN_CAP_INCLUDED)} {
    read_spef -pin_cap_included $env(OVLET_SPEF)
} else {
    read_spef $env(OVLET_SPEF)
}
set_cmd_units -time ns -capacitance pF
set_input_transition $env(OVLET_SLEW) [get_ports $env(OVLET_INPUT)]

puts "REPORT_NET"
report_net -digits 7 victim
puts "REPORT_DCALC"
report_dcalc -from $env(OVLET_FROM) -to $env(OVLET_TO) -digits 7
puts "END"
