/* Kipin test input: a 3x3 table whose corners all differ, for tests/test_sta_interpolation.py. Made-up values. */
library (interp_test) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  lu_table_template (t3x3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("1,2,3"); index_2 ("1,2,3"); }
  cell (tbuf) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "A";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t3x3) { index_1 ("0.1, 0.4, 1.0"); index_2 ("0.01, 0.05, 0.2"); values ("0.10, 0.17, 0.41", "0.13, 0.22, 0.47", "0.19, 0.31, 0.60"); }
        cell_fall (t3x3) { index_1 ("0.1, 0.4, 1.0"); index_2 ("0.01, 0.05, 0.2"); values ("0.11, 0.18, 0.43", "0.14, 0.23, 0.49", "0.20, 0.33, 0.63"); }
        rise_transition (t3x3) { index_1 ("0.1, 0.4, 1.0"); index_2 ("0.01, 0.05, 0.2"); values ("0.05, 0.12, 0.40", "0.07, 0.15, 0.44", "0.11, 0.21, 0.52"); }
        fall_transition (t3x3) { index_1 ("0.1, 0.4, 1.0"); index_2 ("0.01, 0.05, 0.2"); values ("0.06, 0.13, 0.41", "0.08, 0.16, 0.45", "0.12, 0.22, 0.53"); }
      }
    }
  }
}
