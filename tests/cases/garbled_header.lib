/* A macro library whose header lost a semicolon and a closing quote */
library (garbled_header) {
  delay_model : table_lookup;
  time_unit : "1ns"
  voltage_unit : "1V;
  capacitive_load_unit (1, pf);
  cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
    area : 1;
  }
}
