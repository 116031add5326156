# dial-load: does OpenSTA feed a timing group's related_output_pin load into gate delay?
# A two-output cell TWO (Y, Z = !A) whose A->Y tables are 3-D, value 100*i + 10*j + k at
# index (i, j, k) of (input_net_transition, total_output_net_capacitance,
# related_out_total_output_net_capacitance = 0, 1, 3). Y's load is fixed; Z's load is stepped,
# under every delay calculator the build has.
# Filled in: @READ_LEF@ (empty for sta, `read_lef FILE` for openroad) @LIB@ @VERILOG@
@READ_LEF@
read_liberty {@LIB@}
read_verilog {@VERILOG@}
link_design two_top
create_clock -name v -period 1000
set_input_delay 0 -clock v [get_ports a]
set_output_delay 0 -clock v [get_ports {y z}]
set_input_transition 20 [get_ports a]
set_load 2 [get_ports y]
foreach calc {dmp_ceff_elmore dmp_ceff_two_pole lumped_cap arnoldi ccs_ceff prima} {
  set_delay_calculator $calc
  foreach zl {0 1 3} {
    set_load $zl [get_ports z]
    set p [lindex [find_timing_paths -from [get_ports a] -to [get_ports y]] 0]
    set pin [get_pins u1/Y]
    puts "dialload: $calc related_load $zl delay [expr {1000 - [get_property $p slack]}] slew [get_property $pin slew_max]"
  }
}
