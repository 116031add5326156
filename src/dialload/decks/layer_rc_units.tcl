# dial-load unit check of setRC.tcl: OpenROAD places a driver and a receiver on one row,
# reads the platform's setRC.tcl, estimates the route's parasitics on one layer, and
# writes them as SPEF (with its own units). Run twice at two distances; the slopes are
# OpenROAD's own ohm/um and fF/um for the layer.
# Filled in: @TECH_LEF@ @CELL_LEF@ @LIB@ @VERILOG@ @SET_RC@ @LAYER@ @X_DRV@ @X_RCV@ @SPEF@
read_lef {@TECH_LEF@}
read_lef {@CELL_LEF@}
read_liberty {@LIB@}
read_verilog {@VERILOG@}
link_design rc_units
initialize_floorplan -die_area {0 0 @DIE_X@ 20} -core_area {1 1 @CORE_X@ 19} -site asap7sc7p5t
source {@SET_RC@}
set block [ord::get_db_block]
foreach {name x} {drv @X_DRV@ rcv @X_RCV@} {
  set inst [$block findInst $name]
  $inst setLocation [expr {round($x * 1000)}] 10800
  $inst setPlacementStatus PLACED
}
set_wire_rc -signal -layer @LAYER@
estimate_parasitics -placement -spef_file {@SPEF@}
puts "dialload: done"
