/* stand-in Liberty in ps */
library (oscchain_tt) {
  time_unit : "1ps" ;
  cell ("osc_footless_nand2_1") {
    pin ("A_N") {
      direction : input ;
      max_transition : 450 ;
    }
  }
}
