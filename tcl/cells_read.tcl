# Read one Liberty library; OpenSTA prints nothing when the library is clean.
# usage: sta -no_init -no_splash -exit tcl/cells_read.tcl   (with env EVADE_LIB=<path>)
read_liberty $::env(EVADE_LIB)
# the last act: a read that stops before this line is not a clean read (evade/readers.py)
puts "evade: read done"
