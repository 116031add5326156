# dial-load: OpenSTA reads each Liberty in the list; any Warning/Error line fails the check.
# Filled in: @LIBS@ (a Tcl list of paths)
foreach lib [list @LIBS@] {
  puts "dialload: reading $lib"
  read_liberty $lib
}
puts "dialload: read_liberty done"
