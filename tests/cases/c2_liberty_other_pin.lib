/* stand-in Liberty whose max_transition stands on pin A and in a timing group of A_N, not on A_N */
library (oscchain_tt) {
  time_unit : "1ns" ;
  cell (osc_footless_nand2_1) {
    pin (A) {
      direction : input ;
      max_transition : 0.9 ;
    }
    pin (A_N) {
      direction : input ;
      internal_power () {
        max_transition : 0.5 ;
      }
    }
  }
}
