// ============================================================================
// core_count_netlist_no_instances.v    synthesis netlist of ports alone
// ============================================================================

module oscchain_core(d_static, static_fo4_y);
  input d_static;
  output static_fo4_y;
  assign static_fo4_y = d_static;
endmodule
