// ============================================================================
// verilog_module_renamed.v    function model whose module name is not the cell's
// ============================================================================

`timescale 1ns/10ps
`celldefine

module osc_footless_nand2_2 (A, A_N, B, B_N, P, Y, Y_N);

	input A, A_N, B, B_N, P;
	output Y, Y_N;

	assign Y   = A_N | B_N;
	assign Y_N = A & B;

endmodule
`endcelldefine
