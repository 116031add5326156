# dial-load wire check: OpenSTA reads our Liberty, the wire test netlist and SDC, then our
# SPEF (timed with one delay calculator) or our SDF, and prints every path from a net's
# input port through driver, wire and receiver to the receiver's output port.
# Filled in: @VARS@ (a Tcl file setting lib, verilog, design, sdc, spef, sdf, calc, paths, and
# sdf_out: where to write the delays as timed, as SDF, or "").
source {@VARS@}
# ngspice holds each cell's side inputs at one state (tie_lo / tie_hi, set_case_analysis in
# the SDC), so only that state's conditional arc may time the path, not the unconditional one.
# (OpenSTA 3.1 still merges the slews of arcs disabled by constants into the output pin, so
# the state simulated is the slowest one: see dialload.models.tables.LibCell.sensitize.)
set sta_cond_default_arcs_enabled 0
read_liberty $lib
read_verilog $verilog
link_design $design
read_sdc $sdc
if {$spef ne ""} {
  read_spef $spef
  report_parasitic_annotation -report_unannotated
}
if {$sdf ne ""} {
  read_sdf $sdf
  report_annotated_delay -cell -net
}
set_delay_calculator $calc
puts "dialload: delay calculator $calc"

proc point_of {path name} {
  foreach pt [get_property $path points] {
    if {[get_full_name [get_property $pt pin]] eq $name} { return $pt }
  }
  return ""
}

proc slew_of {pt} {
  set pin [get_property $pt pin]
  if {[$pt edge] eq "^"} { return [get_property $pin slew_max_rise] }
  return [get_property $pin slew_max_fall]
}

# paths: {net receiver_index in_port out_port driver_output_pin receiver_input_pin} ...
foreach p $paths {
  lassign $p net k in_port out_port drv_out rcv_in
  foreach e {rise fall} {
    set ends [find_timing_paths -${e}_from [get_ports $in_port] -to [get_ports $out_port] -path_delay max]
    if {[llength $ends] != 1} {
      puts "dialload: nopath $net $k $e"
      continue
    }
    set pe [lindex $ends 0]
    set path [get_property $pe points]
    set d [point_of $pe $drv_out]
    set r [point_of $pe $rcv_in]
    set o [lindex $path end]
    if {$d eq "" || $r eq ""} {
      puts "dialload: nopath $net $k $e"
      continue
    }
    puts "dialload: path $net $k $e [get_property $o arrival] [get_property $d arrival] [slew_of $d] [get_property $r arrival] [slew_of $r] [$o edge]"
    if {$spef ne "" && $calc eq "dmp_ceff_elmore"} {
      # OpenSTA's own reduction of our SPEF (SI): pi (c_near, r, c_far) at the driver, Elmore to this pin.
      set rf [expr {[$d edge] eq "^" ? "rise" : "fall"}]
      set dp [get_pins $drv_out]
      puts "dialload: reduction $net $k $e [sta::find_pi_elmore $dp $rf max] [sta::find_elmore $dp [get_pins $rcv_in] $rf max]"
    }
  }
}
if {$sdf_out ne ""} {
  # The delays this calculator found, as SDF (IOPATH per arc, INTERCONNECT per driver -> load pin).
  write_sdf -digits 4 -no_timestamp -no_version -divider / $sdf_out
  puts "dialload: wrote sdf"
}
puts "dialload: done"
