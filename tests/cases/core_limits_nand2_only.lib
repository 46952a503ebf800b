/* stand-in Liberty: the NAND2 and the separator, no AOI21 */
library (oscchain_tt) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  cell (osc_footless_nand2_1) {
    pin (A) {
      direction : input ;
      max_transition : 0.6000 ;
    }
    pin (A_N) {
      direction : input ;
      max_transition : 0.6000 ;
    }
    pin (B) {
      direction : input ;
      max_transition : 0.6000 ;
    }
    pin (B_N) {
      direction : input ;
      max_transition : 0.6000 ;
    }
    pin (Y) {
      direction : output ;
      max_capacitance : 0.040000 ;
    }
    pin (Y_N) {
      direction : output ;
      max_capacitance : 0.040000 ;
    }
  }
  cell (osc_separator_1) {
    pin (X) {
      direction : output ;
      max_capacitance : 0.040000 ;
    }
    pin (X_N) {
      direction : output ;
      max_capacitance : 0.040000 ;
    }
  }
}
