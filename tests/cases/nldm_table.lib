/* dial-load test case: one cell TBL (A -> Y, positive_unate) with four NLDM tables on one
   3 x 2 grid, input_net_transition 1, 2, 4 ps by total_output_net_capacitance 1, 3 fF:
   cell_rise = cell_fall = 10 20 / 12 24 / 20 40 ps, rise_transition = fall_transition =
   5 9 / 6 10 / 8 14 ps. Round numbers, not measurements: each lookup's value follows from the
   bilinear formula alone. Read by tests/test_interp.py (models/tables.py and OpenSTA's
   report_dcalc against those values), tests/test_faults.py (the Liberty edits of
   verify/faults.py touch only their target) and tests/test_signoff_flow.py (a library that
   `signoff` refuses in one line). */
library (dialload_interp_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (tbl_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("1, 3");
  }
  cell (TBL) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tbl_3x2) {
          index_1 ("1, 2, 4");
          index_2 ("1, 3");
          values ("10, 20", "12, 24", "20, 40");
        }
        rise_transition (tbl_3x2) {
          index_1 ("1, 2, 4");
          index_2 ("1, 3");
          values ("5, 9", "6, 10", "8, 14");
        }
        cell_fall (tbl_3x2) {
          index_1 ("1, 2, 4");
          index_2 ("1, 3");
          values ("10, 20", "12, 24", "20, 40");
        }
        fall_transition (tbl_3x2) {
          index_1 ("1, 2, 4");
          index_2 ("1, 3");
          values ("5, 9", "6, 10", "8, 14");
        }
      }
    }
  }
}
