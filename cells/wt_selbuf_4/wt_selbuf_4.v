// ---------------------------------------------------------------------------
// wt_selbuf_4.v
// Functional model of the two-stage select buffer
// ---------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module wt_selbuf_4 (S, S_N, A);
	output S, S_N;
	input A;

	assign S_N = ~A;
	assign S   = ~S_N;
endmodule
`endcelldefine
