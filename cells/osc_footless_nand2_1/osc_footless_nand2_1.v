// ============================================================================
// osc_footless_nand2_1.v    function of the footless dual-rail NAND2
// ============================================================================

`timescale 1ns/10ps
`celldefine

module osc_footless_nand2_1 (A, A_N, B, B_N, P, Y, Y_N);

	input A, A_N, B, B_N, P;
	output Y, Y_N;

	// Function
	assign Y   = A_N | B_N;
	assign Y_N = A & B;

endmodule
`endcelldefine
