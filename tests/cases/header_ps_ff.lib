/* Picosecond and femtofarad units, with a slew derate and a value after the cell that must not count */
library (header_ps_ff) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1uA";
  resistance_unit : "1ohm";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.6;
  default_max_transition : 1500;
  operating_conditions (tt_025C_1v80) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_1v80;
  cell (placeholder) {
    area : 1;
  }
  default_max_transition : 9;
}
