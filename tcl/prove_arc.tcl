# Time one macro arc in OpenSTA: worst arrival at TO for each output edge, input FROM driven
# with different rise and fall slews (so the timing sense decides which slew is looked up).
# Environment: LIB TOP_V TOP FROM TO RISE_SLEW FALL_SLEW LOAD (Liberty units of the kit).
read_liberty $env(LIB)
# after read_liberty, which sets command units from the library: ours are the kit's
set_cmd_units -time ns -capacitance pF
read_verilog $env(TOP_V)
link_design $env(TOP)
set_input_transition -rise $env(RISE_SLEW) [get_ports $env(FROM)]
set_input_transition -fall $env(FALL_SLEW) [get_ports $env(FROM)]
set_load $env(LOAD) [get_ports $env(TO)]
set_input_delay 0 [get_ports $env(FROM)]
foreach edge {rise fall} {
  puts "EDGE $edge"
  report_checks -unconstrained -from [get_ports $env(FROM)] -${edge}_to [get_ports $env(TO)] -digits 6
}
exit
