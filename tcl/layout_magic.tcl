# Magic on one routed adder: DRC, or GDS + extraction. Run:
#   magic -dnull -noconsole -rcfile <kit magicrc> config.tcl
# config.tcl sets the evade_* variables and sources this script.
# Every step prints an EVADE line the Python side parses; an error prints `EVADE error` and
# quits without `EVADE done 1` (Magic's exit code is 0 either way).

proc evade_fact {key value} { puts "EVADE $key $value" }
# `clock` is a library proc Magic's interpreter may not find; this is its C command
proc evade_ms {} { return [::tcl::clock::milliseconds] }

# Tech LEF first: its vias (M1M2_PR, ...) are what the routed DEF names.
# Cells from the kit's GDS, read-only so `gds write` copies them as they are.
proc evade_load {} {
    global evade_tech_lef evade_gds evade_def evade_top
    set t0 [evade_ms]
    lef read $evade_tech_lef
    gds readonly true
    gds read $evade_gds
    # -labels: net names of the DEF become labels, so extracted nets keep them
    def read $evade_def -labels
    # Magic goes on after an unreadable DEF, and `load` of a missing cell makes an empty one
    if {[lsearch -exact [cellname list allcells] $evade_top] < 0} { error "DEF $evade_def made no cell $evade_top" }
    load $evade_top
    set n [llength [cellname list children $evade_top]]
    if {$n == 0} { error "cell $evade_top has no instances" }
    evade_fact cell_masters $n
    select top cell
    evade_fact load_ms [expr {[evade_ms] - $t0}]
}

# DRC of the flattened top: the cells' own context errors (nwell.4, LU.2/3 of a lone cell,
# cured by the tap cells around it) are not errors of the design.
proc evade_drc {} {
    global evade_top evade_out_dir
    drc off
    flatten ${evade_top}_drcflat
    load ${evade_top}_drcflat
    select top cell
    drc style drc(full)
    set t0 [evade_ms]
    drc on
    drc check
    drc catchup
    evade_fact drc_ms [expr {[evade_ms] - $t0}]
    # Magic's count; the kinds file counts error boxes (one error may be several boxes)
    set f [open $evade_out_dir/drc_kinds.txt w]
    foreach {why boxes} [drc listall why] {
        puts $f "[llength $boxes]\t$why"
    }
    close $f
    evade_fact drc_errors [drc listall count total]
}

proc evade_extract {} {
    global evade_top evade_out_dir evade_power evade_ground
    drc off
    set out $evade_out_dir
    set t0 [evade_ms]
    gds write $out/$evade_top.gds
    evade_fact gds_ms [expr {[evade_ms] - $t0}]

    # hierarchical: one .ext per cell; an LVS netlist and one with every wire and coupling C
    file mkdir $out/hier
    cd $out/hier
    set t0 [evade_ms]
    extract all
    evade_fact extract_ms [expr {[evade_ms] - $t0}]
    ext2spice lvs
    ext2spice -o $out/$evade_top.lvs.spice
    ext2spice init
    ext2spice hierarchy on
    ext2spice cthresh 0
    ext2spice -o $out/$evade_top.c.spice
    evade_fact hier_ms [expr {[evade_ms] - $t0}]

    # flat with R: extresist on a hierarchical design gives R on port nets only. Only the
    # top's labels: the cells' VNB/VGND labels would name the ground node and leave the
    # VGND port dangling
    load $evade_top
    flatten -nolabels -dotoplabels ${evade_top}_flat
    load ${evade_top}_flat
    # extresist finds its cell through the box
    select top cell
    file mkdir $out/flat
    cd $out/flat
    set t0 [evade_ms]
    extract all
    extresist tolerance 10
    # ideal supplies: their R networks would split device bulks from the supply ports
    extresist ignore $evade_power
    extresist ignore $evade_ground
    extresist all
    ext2spice init
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o $out/$evade_top.rc.spice
    evade_fact flat_rc_ms [expr {[evade_ms] - $t0}]
    cd $out
}

if {[catch {
    evade_load
    switch -- $evade_action {
        drc     { evade_drc }
        extract { evade_extract }
        default { error "unknown action $evade_action" }
    }
} err]} {
    puts "EVADE error [string map {"\n" " "} $err]"
    quit -noprompt
}
evade_fact done 1
quit -noprompt
