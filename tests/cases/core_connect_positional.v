// ============================================================================
// core_connect_positional.v    netlist with connections by position
// ============================================================================

module oscchain_core (d_static,
    static_fo4_y);
 input d_static;
 output static_fo4_y;

 wire static_fo4_tie01_hi;

 sg13g2_tiehi static_fo4_tiehi01 (.L_HI(static_fo4_tie01_hi));
 sg13g2_nand2_1 static_fo4_stage01 (d_static, static_fo4_tie01_hi, static_fo4_y);
endmodule
