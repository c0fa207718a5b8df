# EVADE decks: OpenSTA timing of the mapped adder, set up like the SPICE decks.
# Sourced after a parameter file that sets:
#   lib netlist top load (Liberty cap units) slews {port rise fall ...} (Liberty time units)
# Prints "EDGE <edge>" then the worst path report to that cout edge (parsed by evade.decks.sta).
read_liberty $lib
read_verilog $netlist
link_design $top
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
foreach {port rise fall} $slews {
    set_input_transition -rise $rise [get_ports $port]
    set_input_transition -fall $fall [get_ports $port]
}
set_load $load [all_outputs]
foreach edge {rise fall} {
    puts "EDGE $edge"
    report_checks -${edge}_to [get_ports cout] -path_delay max \
        -fields {slew cap input_pins} -digits 4
}
