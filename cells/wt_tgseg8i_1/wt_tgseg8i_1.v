// ---------------------------------------------------------------------------
// wt_tgseg8i_1.v
// Functional model of the 8:1 segment
// ---------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module wt_tgseg8i_1 (Y, A0, A1, A2, A3, A4, A5, A6, A7, S0, S0_N, S1, S1_N, S2, S2_N);
	output Y;
	input A0, A1, A2, A3, A4, A5, A6, A7, S0, S0_N, S1, S1_N, S2, S2_N;

	wire [7:0] data = {A7, A6, A5, A4, A3, A2, A1, A0};
	wire       legal = (S0 ^ S0_N) & (S1 ^ S1_N) & (S2 ^ S2_N);

	// Y is X while any pair is not complementary, even where the inputs that
	// the pair joins carry the same level. A bad S0 or S1 pair shorts data
	// inputs together, and a bad S2 pair contends or floats Y.
	assign Y = legal ? ~data[{S2, S1, S0}] : 1'bx;
endmodule
`endcelldefine
