# The design as the checks read it (models/path.py parse_design): every instance with its
# library cell, every pin with its direction and net ("-" for a pin left unconnected, e.g.
# FAx1's CON left open, whose net is NULL), every port with its net. Sourced by
# path_report.tcl and signoff_sta.tcl.
proc dialload_dump_design {} {
  foreach inst [get_cells *] {
    puts "dialload_inst [get_full_name $inst] [get_name [get_lib_cells -of_objects $inst]]"
    foreach pin [get_pins -of_objects $inst] {
      set net [get_nets -quiet -of_objects $pin]
      set name [expr {$net eq "" || $net eq "NULL" ? "-" : [get_full_name $net]}]
      puts "dialload_pin [get_full_name $inst] [get_name $pin] [get_property $pin direction] $name"
    }
  }
  foreach net [get_nets *] {
    foreach port [get_ports -quiet -of_objects $net] {
      puts "dialload_port [get_full_name $port] [get_property $port direction] [get_full_name $net]"
    }
  }
}
