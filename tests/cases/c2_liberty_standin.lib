/* stand-in Liberty with a max_transition on pin A_N only, read in ns */
library (oscchain_tt) {
  time_unit : "1ns" ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;
  slew_derate_from_library : 1.0 ;
  cell (osc_footless_nand2_1) {
    pin (A) {
      direction : input ;
      max_transition : 0.9 ;
    }
    pin (A_N) {
      direction : input ;
      max_transition : 0.3 ;
    }
  }
}
