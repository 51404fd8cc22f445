// ---------------------------------------------------------------------------
// wt_tgmux2_1.v
// Functional model of the bare TG 2:1 mux
// ---------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module wt_tgmux2_1 (Y, A0, A1, S, S_N);
	output Y;
	input A0, A1, S, S_N;

	// A select pair that is not complementary turns both gates on or both
	// off, so the output is unknown rather than the selected input.
	assign Y = (S ^ S_N) ? (S ? A1 : A0) : 1'bx;
endmodule
`endcelldefine
