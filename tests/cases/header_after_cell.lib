/* default_max_transition only after the cell, so the header lacks it */
library (header_after_cell) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1kohm";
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
  cell (placeholder) {
    area : 1;
  }
  default_max_transition : 0.5;
}
