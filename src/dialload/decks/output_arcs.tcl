# dial-load: how OpenSTA times a library whose FAx1 has output-to-output arcs (the shipped
# library's CON -> SN timing groups): FAx1 alone, A -> SN with B = 1, CI = 0 (CON switches
# with A), SN's load fixed, CON's load stepped.
# Filled in: @READ_LEF@ (empty for sta) @LIB@ @VERILOG@ @SN_LOAD@ @CON_LOADS@ @SLEW@
@READ_LEF@
set sta_cond_default_arcs_enabled 0
read_liberty {@LIB@}
read_verilog {@VERILOG@}
link_design fa_top
create_clock -name v -period 10000
set_input_delay 0 -clock v [all_inputs]
set_output_delay 0 -clock v [all_outputs]
set_input_transition @SLEW@ [all_inputs]
set_case_analysis 1 [get_ports b]
set_case_analysis 0 [get_ports ci]
set_load @SN_LOAD@ [get_ports sn]
foreach cl {@CON_LOADS@} {
  set_load $cl [get_ports con]
  foreach rf {rise fall} {
    set p [lindex [find_timing_paths -from [get_ports a] -${rf}_to [get_ports sn]] 0]
    set via 0
    foreach pt [get_property $p points] {
      if {[get_full_name [get_property $pt pin]] eq "u1/CON"} { set via 1 }
    }
    puts "dialload: con_load $cl sn $rf arrival [expr {10000 - [get_property $p slack]}] via_con $via"
  }
}
