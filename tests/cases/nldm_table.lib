/* dial-load test case: one hand-made NLDM table (3 slews x 2 loads) for verify/interp.py.
   Written by hand for dial-load; the values are round numbers, not measurements. */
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
