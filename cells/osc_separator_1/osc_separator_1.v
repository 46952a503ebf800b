// ============================================================================
// osc_separator_1.v    function of the dual-rail separator
// ============================================================================

`timescale 1ns/10ps
`celldefine

module osc_separator_1 (A, A_N, P, X, X_N);

	input A, A_N, P;
	output X, X_N;

	// Function
	assign X   = A & !P;
	assign X_N = A_N & !P;

endmodule
`endcelldefine
