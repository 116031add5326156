# dial-load: OpenSTA's worst paths of a mapped design with one Liberty, and the design's
# connectivity as OpenSTA linked it, for verify/paths.py to rebuild each path in ngspice.
# Every port is timed against one ideal virtual clock with zero external delays, so a
# path's data arrival time is its delay.
# @COND_DEFAULT@ is OpenSTA's sta_cond_default_arcs_enabled: 1 (its default) times the
# unconditional arcs beside the conditional ones; 0 leaves them out where a when-arc exists.
# @READ_SDC@ is empty, or `read_sdc FILE` with the design's own constraints (the FAx1 chains'
# set_case_analysis on the side inputs), read after the common ones.
# Filled in: @LIB@ @NETLIST@ @TOP@ @PERIOD@ @SLEW@ @LOAD@ (library units) @NPATHS@ @PER_ENDPOINT@
# @COND_DEFAULT@ @READ_SDC@
set sta_cond_default_arcs_enabled @COND_DEFAULT@
read_liberty {@LIB@}
read_verilog {@NETLIST@}
link_design @TOP@
create_clock -name dialload_vclk -period @PERIOD@
set_input_delay 0 -clock dialload_vclk [all_inputs]
set_output_delay 0 -clock dialload_vclk [all_outputs]
set_input_transition @SLEW@ [all_inputs]
set_load @LOAD@ [all_outputs]
@READ_SDC@
puts "dialload_paths_begin"
report_checks -path_delay max -group_path_count @NPATHS@ -endpoint_path_count @PER_ENDPOINT@ \
  -fields {slew cap input_pins} -digits 5
puts "dialload_paths_end"
source {@DESIGN_DUMP@}
dialload_dump_design
