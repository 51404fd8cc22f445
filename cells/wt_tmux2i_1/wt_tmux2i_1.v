// ---------------------------------------------------------------------------
// wt_tmux2i_1.v
// Functional model of the tri-state-inverter 2:1 mux
// ---------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module wt_tmux2i_1 (Y, A0, A1, S, S_N);
	output Y;
	input A0, A1, S, S_N;

	// A select pair that is not complementary turns on the pull-downs of
	// both inputs or the pull-ups of both, so Y is contended or floats.
	assign Y = (S ^ S_N) ? ~(S ? A1 : A0) : 1'bx;
endmodule
`endcelldefine
