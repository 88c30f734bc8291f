/* Header with no operating_conditions group */
library (no_operating_conditions) {
  time_unit : "1ns";
  capacitive_load_unit (1, pF);
  nom_voltage : 1.8;
  nom_temperature : 25;
  cell (placeholder) {
    area : 1;
  }
}
