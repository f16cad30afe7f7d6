# usage: sta -no_init -no_splash -exit power.tcl, with OVLET_LIBERTY holding the Liberty path
read_liberty $env(OVLET_LIBERTY)
read_verilog [file join [file dirname [info script]] flop.v]
link_design flop_toggle

# clock, slews and loads
create_clock -name clock -period 10 -waveform {0 5} [get_ports CLK]
# an ideal clock takes its slew from set_clock_transition, never from set_input_transition
set_clock_transition 0.1 [get_clocks clock]
set_input_transition 0.1 [get_ports {CLK D RESET_B}]
set_load 0.01 [get_ports {Q Q_N}]

# activity per clock period
set_power_activity -input_ports D -activity 1 -duty 0.5
set_power_activity -input_ports RESET_B -activity 0 -duty 1
# Q and Q_N are set here rather than carried from D through the flop, so the
# sum does not depend on how OpenSTA propagates activity across a register.
set_power_activity -pins [get_pins {flop/Q flop/Q_N}] -activity 1 -duty 0.5

report_power -instances [get_cells flop] -digits 6
