// ============================================================================
// core_flow_broken.v    a core netlist that stops at its first line
// ============================================================================

module oscchain_core (p_footless)
    input p_footless
endmodule
