/* A made-up Liberty of the made-up macro chip: a four-bit bus and a plain pin */
library (chip_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, pF);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_voltage : 1.8;
  nom_temperature : 25;
  type (nibble) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
  }
  cell (chip) {
    bus (d) {
      bus_type : nibble;
      direction : input;
      capacitance : 0.005;
      pin (d[3:1]) {
      }
      pin (d[0]) {
        capacitance : 0.004;
      }
    }
    pin (en) {
      direction : input;
      capacitance : 0.003;
    }
    pin (y) {
      direction : output;
    }
  }
}
