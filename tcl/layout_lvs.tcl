# Netgen LVS of Magic's extracted netlist against the adder's schematic. Run:
#   netgen -batch source config.tcl
# config.tcl sets the evade_* variables and sources this script. The report goes to
# $evade_report; the Python side reads its final result.

proc evade_fact {key value} { puts "EVADE $key $value" }

if {[catch {
    lvs [list $evade_layout $evade_top] [list $evade_schematic $evade_top] \
        $evade_setup $evade_report
} err]} {
    puts "EVADE error [string map {"\n" " "} $err]"
} else {
    evade_fact done 1
}
quit
