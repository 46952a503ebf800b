// ============================================================================
// char_aoi21_function.v    stand-in function model of the AOI21
// ============================================================================

// Test input of tests/test_char.tcl for tech/verilog_view.tcl.

`timescale 1ns/10ps
`celldefine

module osc_footless_aoi21_1 (A1, A1_N, A2, A2_N, B1, B1_N, P, Y, Y_N);

	input A1, A1_N, A2, A2_N, B1, B1_N, P;
	output Y, Y_N;

	// Function
	assign Y   = (A1_N | A2_N) & B1_N;
	assign Y_N = (A1 & A2) | B1;

endmodule
`endcelldefine
