// ============================================================================
// core_count_netlist_recelled.v    synthesis netlist with static_fo4_tiehi01 re-celled
// ============================================================================

/* block comment holding a ; that the reader must skip */

(* top =  1  *)
(* src = "die/core.v:2.1-40.10" *)
module oscchain_core(p_footless, d_footless, d_footless_n, clk_footed, d_footed, d_footed_n, d_static, footless_fo4_y, footless_fo4_y_n, footed_fo4_y, footed_fo4_y_n, static_fo4_y);
  input p_footless;
  wire p_footless;
  input d_footless;
  input d_footless_n;
  input clk_footed;
  input d_footed;
  input d_footed_n;
  input d_static;
  output footless_fo4_y;
  output footless_fo4_y_n;
  output footed_fo4_y;
  output footed_fo4_y_n;
  output static_fo4_y;
  wire footless_fo4_y00;
  wire footless_fo4_y00_n;
  wire footless_fo4_load01_1_y;
  wire footless_fo4_load01_1_y_n;
  wire static_fo4_tie01_hi;
  (* keep = 32'b00000000000000000000000000000001 *)
  osc_footless_nand2_1 footless_fo4_stage01 (
    .A(footless_fo4_y00),
    .A_N(footless_fo4_y00_n),
    .B(1'b1),
    .B_N(1'b0),
    .P(p_footless),
    .Y(footless_fo4_y),
    .Y_N(footless_fo4_y_n)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  osc_footless_nand2_1 footless_fo4_load01_1 (
    .A(footless_fo4_y00),
    .A_N(footless_fo4_y00_n),
    .B(1'b1),
    .B_N(1'b0),
    .P(p_footless),
    .Y(footless_fo4_load01_1_y),
    .Y_N(footless_fo4_load01_1_y_n)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  osc_separator_1 footless_fo4_sep_data (
    .A(d_footless),
    .A_N(d_footless_n),
    .P(p_footless),
    .X(footless_fo4_y00),
    .X_N(footless_fo4_y00_n)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  osc_footed_nand2_1 footed_fo4_stage01 (.A(d_footed), .A_N(d_footed_n), .B(1'b1), .B_N(1'b0), .CLK(clk_footed), .Y(footed_fo4_y), .Y_N(footed_fo4_y_n));
  (* keep = 32'b00000000000000000000000000000001 *)
  sg13g2_nand2_1 static_fo4_stage01 (.A(d_static), .B(static_fo4_tie01_hi), .Y(static_fo4_y));
  (* keep = 32'b00000000000000000000000000000001 *)
  sg13g2_tielo static_fo4_tiehi01 (
    .L_LO(static_fo4_tie01_hi)
  );
endmodule
