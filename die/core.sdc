# ============================================================================
# core.sdc    constraints of the die core
# ============================================================================

# The core has no register. A virtual clock of one 20 ns phase of P and CLK
# times each chain and the AOI21 test from its input ports to its output
# ports, as the chain benches and the scan capture use it.
create_clock -name core_clock -period 20.0

# inputs
set inputs [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay  1.0 -clock core_clock $inputs

# outputs
set_load         0.010 [all_outputs]
set_output_delay 1.0 -clock core_clock [all_outputs]
