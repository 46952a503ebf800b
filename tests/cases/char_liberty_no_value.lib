/* char_liberty_no_value.lib    an attribute without a value */
library (no_value) {
  time_unit : ;
}
