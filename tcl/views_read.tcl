# Read a macro Liberty, link a one-instance design and annotate its SDF. OpenSTA prints
# nothing when every file is clean; the test fails on any printed line.
# usage: sta -no_init -no_splash -exit tcl/views_read.tcl
#   env EVADE_LIB=<lib> EVADE_NET=<wrapper .v> EVADE_TOP=<module> EVADE_SDF=<sdf or empty>
read_liberty $::env(EVADE_LIB)
read_verilog $::env(EVADE_NET)
link_design $::env(EVADE_TOP)
if {$::env(EVADE_SDF) ne ""} {
    read_sdf $::env(EVADE_SDF)
}
# the last act: a read that stops before this line is not a clean read (evade/readers.py)
puts "evade: read done"
