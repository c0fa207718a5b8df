# Independent OpenSTA run (tests/test_indep_figures.py) on a Verilog netlist the test writes.
# Set before sourcing: lib netlist top; slews {port rise fall ...} (Liberty time units);
# load (Liberty capacitance units). Prints "INDEP <edge> <max|min>" before each path report.
read_liberty $lib
read_verilog $netlist
link_design $top
create_clock -name vin -period 100
set_input_delay 0 -clock vin [all_inputs]
set_output_delay 0 -clock vin [all_outputs]
foreach {port rise fall} $slews {
    set_input_transition -rise $rise [get_ports $port]
    set_input_transition -fall $fall [get_ports $port]
}
set_load $load [all_outputs]
foreach edge {rise fall} {
    foreach kind {max min} {
        puts "INDEP $edge $kind"
        report_checks -${edge}_to [get_ports cout] -path_delay $kind -fields {input_pins} \
            -digits 4
    }
}
