/* stand-in Liberty with 10-90 % slew thresholds */
library (oscchain_tt) {
  time_unit : "1ns" ;
  slew_lower_threshold_pct_fall : 10.0 ;
  slew_upper_threshold_pct_fall : 90.0 ;
  cell (osc_footless_nand2_1) {
    pin (A_N) {
      direction : input ;
      max_transition : 0.3 ;
    }
  }
}
