/* Load in µF, written in Latin-1 */
library (latin1_comment) {
  time_unit : "1ns";
}
