# EVADE composed macro (issue 27): time every sensitising vector of an adder in OpenSTA over
# the per-state cell library, at every grid point.
# Sourced after a parameter file that sets:
#   lib netlist top                 the per-state Liberty, the adder's Verilog, its module
#   inputs outputs                  every input port, every output port
#   points {i j slew load ...}      grid points (Liberty units of the kit)
#   vectors {id pin {case ...} {rise nets} {fall nets} {rise outs} {fall outs} ...}
#     case: {port value ...} of every other input (set_case_analysis: the cells' `when`
#     groups and the function prune the arcs the vector does not sensitise);
#     nets: {net total_cap ...} set_load -subtract_pin_load per switching net under that
#     launch edge (the loading cells' state-dependent capacitances);
#     outs: {port driver_pin edge ...} the output edges that launch edge makes, read at the
#     driving cell's output pin (the ports have no arrival property; the nets are ideal);
#     cells: {instance variant ...} every multi-group instance with a switching input, swapped
#     (replace_cell) for the variant holding only the groups its state enables; the others
#     go back to their own cell (originals: {instance cell ...});
#     resolve: {instance cell out_pin out0 out1 {q kind v0 v1 ...}} every instance with
#     two or more switching inputs (kind x: its values with the launch at 0 and at 1; kind
#     c: a constant). At refpoint {slew load}, with the other instances as they stand: among
#     the switching inputs p that switch the output with the others at their initial values
#     (a parallel pull) or at the values p meets (each other one final where it arrived
#     before p), the variant giving the earliest output arrival (the first to switch the
#     output wins); where none does, the last-arriving input with the others final. Each is a single-pin variant (named as
#     evade/views/compose.py resolved_name; available: every variant written). Rounds repeat
#     up to resolve_rounds, until no instance changes (else "evade: unsettled id edge").
# Prints "R id launch_edge i j port out_edge arrival slew" per measured output edge.
read_liberty $lib
set_cmd_units -time ns -capacitance pF
read_verilog $netlist
link_design $top
set_load 0 [get_ports $outputs]
# the first search: OpenSTA 3.1.0 crashed reading a pin arrival before any search had run
set first [find_timing_paths -unconstrained]
set cased {}
array set current $originals
proc swap {inst cell} {
  global current
  if {$current($inst) ne $cell} {
    replace_cell [get_cells $inst] [get_lib_cells */$cell]
    set current($inst) $cell
  }
}
foreach n $available { set have($n) 1 }
proc choose {edge inst cell out o0 o1 ent} {
  global have current
  foreach {q kind v0 v1} $ent {
    if {$kind eq "x"} {
      if {$edge eq "rise"} { set init($q) $v0; set fin($q) $v1 } else { set init($q) $v1; set fin($q) $v0 }
      set arr($q) [get_property [get_pins $inst/$q] arrival_max_[expr {$fin($q) ? "rise" : "fall"}]]
    }
  }
  set ofin [expr {$edge eq "rise" ? $o1 : $o0}]
  set oe [expr {$ofin ? "rise" : "fall"}]
  # each switching input p with the others as they start (p alone switches the output
  # from the initial state: a parallel pull), and with each other at its final value where
  # it arrived before p (the state p really meets); a variant exists where p switches then
  set cands {}
  foreach {p kind v0 v1} $ent {
    if {$kind ne "x"} { continue }
    set a "${cell}__r_$p"
    set b "${cell}__r_$p"
    set c "${cell}__r_$p"
    foreach {q k2 w0 w1} $ent {
      if {$q eq $p} { continue }
      if {$k2 ne "x"} { append a $q$w0; append b $q$w0; append c $q$w0; continue }
      append a $q$init($q)
      append c $q$fin($q)
      if {$arr($q) < $arr($p)} { append b $q$fin($q) } else { append b $q$init($q) }
    }
    lappend cands $a $b
    set last($p) $c
  }
  # the earliest output arrival among them: the first to switch the output wins
  set best ""
  set best_t 0
  foreach name [lsort -unique $cands] {
    if {![info exists have($name)]} { continue }
    swap $inst $name
    set t [get_property [get_pins $inst/$out] arrival_max_$oe]
    if {$best eq "" || $t < $best_t} { set best $name; set best_t $t }
  }
  if {$best ne ""} { return $best }
  set lp ""
  foreach p [array names last] {
    if {$lp eq "" || $arr($p) > $arr($lp)} { set lp $p }
  }
  if {[info exists have($last($lp))]} { return $last($lp) }
  return $current($inst)
}
foreach {id pin case rnets fnets routs fouts cells resolve} $vectors {
  foreach p $cased { unset_case_analysis [get_ports $p] }
  set cased {}
  array set want $originals
  array set want $cells
  foreach inst [array names want] { swap $inst $want($inst) }
  foreach {p v} $case {
    set_case_analysis $v [get_ports $p]
    lappend cased $p
  }
  foreach edge {rise fall} nets [list $rnets $fnets] outs [list $routs $fouts] {
    foreach {n c} $nets { set_load -subtract_pin_load $c [get_nets $n] }
    if {[llength $resolve]} {
      foreach {inst cell out o0 o1 ent} $resolve { swap $inst $want($inst) }
      set_input_transition [lindex $refpoint 0] [get_ports $pin]
      set_load [lindex $refpoint 1] [get_ports $outputs]
      # each round reads the arrivals the last round's variants give; an upstream variant
      # moves a downstream arrival, so rounds repeat until no variant changes (a count)
      for {set round 0} {$round < $resolve_rounds} {incr round} {
        set changed 0
        foreach {inst cell out o0 o1 ent} $resolve {
          set before $current($inst)
          set name [choose $edge $inst $cell $out $o0 $o1 $ent]
          swap $inst $name
          if {$name ne $before} { set changed 1 }
        }
        if {!$changed} { break }
      }
      if {$changed} { puts "evade: unsettled $id $edge" }
    }
    foreach {i j slew load} $points {
      set_input_transition $slew [get_ports $pin]
      set_load $load [get_ports $outputs]
      foreach {o drv oe} $outs {
        set dp [get_pins $drv]
        puts "R $id $edge $i $j $o $oe [get_property $dp arrival_max_$oe] [get_property $dp slew_max_$oe]"
      }
    }
    foreach {n c} $nets { set_load 0 [get_nets $n] }
  }
  set_input_transition 0 [get_ports $pin]
}
puts "evade: compose done"
