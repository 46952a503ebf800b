// ============================================================================
// osc_footed_nand2_1.v    function of the footed DCVSL NAND2
// ============================================================================

`timescale 1ns/10ps
`celldefine

module osc_footed_nand2_1 (A, A_N, B, B_N, CLK, Y, Y_N);

	input A, A_N, B, B_N, CLK;
	output Y, Y_N;

	// Function
	assign Y   = CLK & (A_N | B_N);
	assign Y_N = CLK & A & B;

endmodule
`endcelldefine
