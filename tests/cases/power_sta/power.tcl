# usage: sta -no_init -no_splash -exit power.tcl, with in the environment
#   OVLET_LIBERTY  the Liberty path
#   OVLET_TOP      the module of flop.v
#   OVLET_TOGGLE   the data input that moves once a clock period
#   OVLET_STILL    the inputs held still, with their levels: "RESET_B 1 SCE 0"
#   OVLET_OUTPUTS  the outputs: "Q Q_N"
# and, for outputs that stay put, OVLET_OUTPUT_LEVELS with their levels: "Q 0 Q_N 1"
read_liberty $env(OVLET_LIBERTY)
read_verilog [file join [file dirname [info script]] flop.v]
link_design $env(OVLET_TOP)

set toggle $env(OVLET_TOGGLE)
set outputs $env(OVLET_OUTPUTS)
set inputs [list CLK $toggle]
foreach {port level} $env(OVLET_STILL) {
    lappend inputs $port
}

# clock, slews and loads
create_clock -name clock -period 10 -waveform {0 5} [get_ports CLK]
# an ideal clock takes its slew from set_clock_transition, never from set_input_transition
set_clock_transition 0.1 [get_clocks clock]
set_input_transition 0.1 [get_ports $inputs]
set_load 0.01 [get_ports $outputs]

# activity per clock period
set_power_activity -input_ports $toggle -activity 1 -duty 0.5
foreach {port level} $env(OVLET_STILL) {
    set_power_activity -input_ports $port -activity 0 -duty $level
}
# the outputs are set here rather than carried from the data input through the
# flop, so the sum does not depend on how OpenSTA propagates activity across a
# register.
if {[info exists env(OVLET_OUTPUT_LEVELS)]} {
    foreach {output level} $env(OVLET_OUTPUT_LEVELS) {
        set_power_activity -pins [get_pins flop/$output] -activity 0 -duty $level
    }
} else {
    set pins {}
    foreach output $outputs {
        lappend pins flop/$output
    }
    set_power_activity -pins [get_pins $pins] -activity 1 -duty 0.5
}

report_power -instances [get_cells flop] -digits 6
