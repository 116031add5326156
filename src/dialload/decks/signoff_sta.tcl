# dial-load signoff: OpenSTA on a routed design (the flow's final netlist, SDC and SPEF)
# with one set of libraries and one delay calculator. Either it finds the worst setup (max)
# and hold (min) paths, or it times given paths again, each pinned by its start, every pin
# it goes through with its edge, and its end. Coupling capacitors of the SPEF are grounded
# (read_spef's coupling reduction factor, 1 by default), as the ngspice replay grounds them.
# The path rebuild holds each side input in one state, so only that state's arc may time a
# path: an arc without `when` is disabled where `when` arcs join the same two pins, instance
# by instance. (sta_cond_default_arcs_enabled 0, as verify/paths.py uses, measured on the
# shipped DFFHQNx1 in OpenSTA 3.1, also disables its clock-to-output arc, which has no `when`
# arc beside it: then no path is found.)
# Filled in: @VARS@ (a Tcl file setting libs, verilog, top, sdc, spef, calc, npaths, suppress,
# and retime: {} to find paths, or a list of {min|max from_edge from {edge pin ...} to_edge to}).
# A full pin name with its brackets escaped (a bus bit in an instance name is no glob), else a port.
proc _signoff_pin {name} { return [get_pins [string map {[ \\[ ] \\]} $name]] }
proc _signoff_obj {name} {
  set pin [get_pins -quiet [string map {[ \\[ ] \\]} $name]]
  if {$pin ne ""} { return $pin }
  return [get_ports $name]
}
source {@VARS@}
foreach id $suppress { suppress_msg $id }
foreach lib $libs { read_liberty $lib }
read_verilog $verilog
link_design $top
set disabled 0
foreach inst [get_cells *] {
  set edges [concat {*}[get_timing_edges -of_objects $inst]]
  set cond {}
  foreach e $edges {
    if {[$e cond] ne ""} { dict set cond "[get_full_name [$e from_pin]] [get_full_name [$e to_pin]]" 1 }
  }
  foreach e $edges {
    if {[$e cond] eq "" && [dict exists $cond "[get_full_name [$e from_pin]] [get_full_name [$e to_pin]]"]} {
      set_disable_timing $e
      incr disabled
    }
  }
}
puts "dialload: default arcs disabled beside when arcs: $disabled"
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $spef
report_parasitic_annotation -report_unannotated
set_delay_calculator $calc
puts "dialload: delay calculator $calc"
set fields {slew cap input_pins}
if {[llength $retime] == 0} {
  foreach kind {max min} {
    puts "dialload_paths_begin $kind"
    report_checks -path_delay $kind -group_path_count $npaths -endpoint_path_count 1 \
      -format full_clock_expanded -fields $fields -digits 5
    puts "dialload_paths_end $kind"
  }
} else {
  set k 0
  foreach p $retime {
    lassign $p kind from_edge from through to_edge to
    set args [list -path_delay $kind -${from_edge}_from [_signoff_obj $from]]
    foreach {edge pin} $through { lappend args -${edge}_through [_signoff_pin $pin] }
    lappend args -${to_edge}_to [_signoff_obj $to]
    puts "dialload_paths_begin $kind $k"
    report_checks {*}$args -format full_clock_expanded -fields $fields -digits 5
    puts "dialload_paths_end $kind $k"
    incr k
  }
}
source {@DESIGN_DUMP@}
dialload_dump_design
puts "dialload: done"
