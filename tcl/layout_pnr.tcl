# Place and route one adder with OpenROAD, bit-sliced (evade/layout/place.py computes every
# location); then OpenRCX's SPEF. Run: openroad -exit config.tcl, which sets the evade_* paths,
# sources the placement lists and then this script.
# Every step prints an EVADE line the Python side parses; any error stops the run.

proc evade_fact {key value} { puts "EVADE $key $value" }

read_lef $evade_tech_lef
read_lef $evade_cell_lef
read_liberty $evade_liberty
read_verilog $evade_verilog
link_design $evade_top

set block [ord::get_db_block]
set db [ord::get_db]
set dbu [$block getDefUnits]
proc um {v} { global dbu; return [expr {round($v * $dbu)}] }

# -- floorplan: the die and core the placement was computed for
initialize_floorplan -die_area $evade_die -core_area $evade_core -site $evade_site
make_tracks

# row orientation by row origin y (rows alternate R0 / MX)
set row_orient [dict create]
foreach row [$block getRows] {
    dict set row_orient [lindex [$row getOrigin] 1] [$row getOrient]
}
proc orient_at {y} {
    global row_orient
    set key [um $y]
    if {![dict exists $row_orient $key]} { error "no row at y = $y um" }
    return [dict get $row_orient $key]
}

# -- taps: one per row at the left of every bit column
set tap_master [$db findMaster $evade_tap_master]
if {$tap_master eq "NULL"} { error "tap cell $evade_tap_master not in the LEF" }
foreach t $evade_taps {
    lassign $t name x y
    set inst [odb::dbInst_create $block $tap_master $name]
    $inst setOrient [orient_at $y]
    $inst setLocation [um $x] [um $y]
    $inst setPlacementStatus FIRM
}

# -- every logic cell at its computed location
foreach p $evade_insts {
    lassign $p name x y
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "instance $name not in the netlist" }
    $inst setOrient [orient_at $y]
    $inst setLocation [um $x] [um $y]
    $inst setPlacementStatus PLACED
}

# -- pins over their columns
foreach p $evade_pins {
    lassign $p name side x y
    set layer [expr {$side eq "bottom" ? $evade_pin_layer_in : $evade_pin_layer_out}]
    place_pin -pin_name $name -layer $layer -location [list $x $y] -pin_size {0.28 0.8} \
        -force_to_die_boundary
}

# -- supply: met1 rails on the rows, straps on the strap layer, pins on the straps
add_global_connection -net $evade_power -pin_pattern {^VPWR$} -power
add_global_connection -net $evade_power -pin_pattern {^VPB$}
add_global_connection -net $evade_ground -pin_pattern {^VGND$} -ground
add_global_connection -net $evade_ground -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power $evade_power -ground $evade_ground
define_pdn_grid -name grid -pins [list $evade_strap_layer]
add_pdn_stripe -grid grid -layer met1 -width $evade_rail_width -followpins
add_pdn_stripe -grid grid -layer $evade_strap_layer -width $evade_strap_width \
    -pitch $evade_strap_pitch -offset $evade_strap_offset
add_pdn_connect -grid grid -layers [list met1 $evade_strap_layer]
pdngen

# -- legalise (a legal plan moves nothing: the Python side compares every location) and fill
set t0 [clock milliseconds]
detailed_placement
check_placement -verbose
filler_placement $evade_fill_masters
check_placement -verbose
evade_fact place_ms [expr {[clock milliseconds] - $t0}]

# -- route
set t0 [clock milliseconds]
set_routing_layers -signal $evade_route_layers
global_route
detailed_route -output_drc $evade_out_dir/route_drc.rpt -verbose 0
evade_fact route_ms [expr {[clock milliseconds] - $t0}]
evade_fact route_drc [detailed_route_num_drvs]

write_def $evade_out_dir/$evade_top.def
write_verilog $evade_out_dir/$evade_top.routed.v

# -- OpenRCX SPEF with the platform's rules
set t0 [clock milliseconds]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $evade_rcx_rules
write_spef $evade_out_dir/$evade_top.openrcx.spef
evade_fact rcx_ms [expr {[clock milliseconds] - $t0}]
evade_fact done 1
