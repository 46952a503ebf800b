/* char_liberty_unclosed.lib    a library group that never closes */
library (unclosed) {
  time_unit : "1ns";
  cell (osc_separator_1) {
    area : 25.402;
