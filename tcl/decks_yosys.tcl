# EVADE decks: map the structural adder netlist onto the kit cells WITHOUT restructuring.
# Run as `yosys -c tcl/decks_yosys.tcl` with the environment:
#   EVADE_LIB (Liberty read as blackbox cells), EVADE_NETLIST, EVADE_TOP, EVADE_OUT,
#   EVADE_TIE (tie cell, e.g. sky130_fd_sc_hd__conb_1; its HI/LO pins)
# No synth/abc/opt other than opt_clean: every instance of the netlist is kept as it is.
yosys -import
read_liberty -lib $::env(EVADE_LIB)
read_verilog $::env(EVADE_NETLIST)
hierarchy -check -top $::env(EVADE_TOP)
flatten
hilomap -hicell $::env(EVADE_TIE) HI -locell $::env(EVADE_TIE) LO
opt_clean
tee -o $::env(EVADE_OUT).stat stat
write_verilog -noattr -noexpr $::env(EVADE_OUT)
