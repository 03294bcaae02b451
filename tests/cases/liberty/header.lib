library ("sample") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 70;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  nom_temperature : 25;
  nom_voltage : 1.8;
  cell ("sample_inv") {
    area : 1.5;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        cell_fall (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        rise_transition (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        fall_transition (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
