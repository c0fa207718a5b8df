# EVADE layout: OpenSTA reads a SPEF onto the routed netlist and reports its annotation.
# Sourced after a parameter file that sets:
#   libs (Liberty files) netlist top spef (empty: no parasitics); outputs {port ...} (empty: no arrivals),
#   slew (Liberty time units),
#   load (Liberty cap units)
# Prints EVADE_SPEF_BEGIN / EVADE_SPEF_END around read_spef (anything between is its
# complaint, its error included), "UNANNOTATED <kind> <net> <driver>" per driver
# report_parasitic_annotation lists, "EVADE unannotated <n>", and per output and edge
# "ARRIVAL <port> <edge> <arrival> <startpoint>".
foreach lib $libs { read_liberty $lib }
read_verilog $netlist
link_design $top

puts "EVADE_SPEF_BEGIN"
# a read that fails (a syntax error) is a line printed here, never a stop: the check counts it
if {$spef ne "" && [catch {read_spef $spef} err]} {
    puts "EVADE read_spef_failed [string map {"\n" " "} $err]"
}
puts "EVADE_SPEF_END"

if {$spef eq ""} {
    puts "EVADE unannotated none"
} else {
    # the report names drivers; the check wants nets
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set report [sta::redirect_string_end]
    puts -nonewline $report
    set kind ""
    set count 0
    foreach line [split $report "\n"] {
        if {[regexp {^Found \d+ (partially )?unannotated} $line -> part]} {
            set kind [expr {$part eq "" ? "unannotated" : "partial"}]
        } elseif {[regexp {^\s+(\S+)} $line -> driver] && $kind ne ""} {
            set pin [get_pins -quiet $driver]
            if {[llength $pin]} {
                set net [get_full_name [get_nets -of_objects $pin]]
            } else {
                set net $driver   ;# a port drives the net of its own name
            }
            puts "UNANNOTATED $kind $net $driver"
            incr count
        }
    }
    puts "EVADE unannotated $count"
}

if {[llength $outputs]} {
    create_clock -name vclk -period 1000
    set_input_delay 0 -clock vclk [all_inputs]
    set_output_delay 0 -clock vclk [all_outputs]
    set_input_transition $slew [all_inputs]
    set_load $load [all_outputs]
    foreach port $outputs {
        foreach edge {rise fall} {
            report_checks -${edge}_to [get_ports $port] -path_delay max \
                -fields {slew cap input_pins} -digits 4
            # the worst path to this output edge (-group_path_count 1)
            set p [lindex [find_timing_paths -${edge}_to [get_ports $port] -path_delay max] 0]
            set last [lindex [get_property $p points] end]
            puts "ARRIVAL $port $edge [get_property $last arrival]\
                [get_full_name [get_property $p startpoint]]"
        }
    }
}
