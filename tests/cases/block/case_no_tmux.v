// ---------------------------------------------------------------------------
// case_no_tmux.v
// Block with no wt_tmux2i_1
// ---------------------------------------------------------------------------

module mux64 (input wire a, input wire [7:0] d, input wire [1:0] e, output wire y, output wire z);

    wire sel, sel_n, pass;

    wt_selbuf_4  buffer  (.A(a), .S(sel), .S_N(sel_n));
    wt_tgseg8i_1 segment (.A0(d[0]), .A1(d[1]), .A2(d[2]), .A3(d[3]), .A4(d[4]), .A5(d[5]),
                          .A6(d[6]), .A7(d[7]), .S0(sel), .S0_N(sel_n), .S1(sel), .S1_N(sel_n),
                          .S2(sel), .S2_N(sel_n), .Y(y));
    wt_tgmux2_1  first   (.A0(e[0]), .A1(e[1]), .S(sel), .S_N(sel_n), .Y(pass));
    assign z = pass;

endmodule
