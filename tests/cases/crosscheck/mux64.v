// ---------------------------------------------------------------------------
// mux64.v
// Two-segment case of the routed block's S1 path
// ---------------------------------------------------------------------------

// One first-group segment on the select pair of buffer_s1, and the last
// segment with all eight inputs on its output, so that every input of the
// last segment is driven in the deck. Names follow the routed block.

module mux64 (clk, rst_n, s1, d, held, held_n, y);

    input        clk;
    input        rst_n;
    input        s1;
    input  [7:0] d;
    input  [6:2] held;
    input  [6:2] held_n;
    output       y;

    wire \s_q[1] ;
    wire \sel[1] ;
    wire \sel_n[1] ;
    wire \mid_n[0] ;
    wire tree_y;

    sg13g2_dfrbpq_1 \s_q[1]$_DFF_PN0_  (.RESET_B(rst_n), .D(s1), .Q(\s_q[1] ), .CLK(clk));

    wt_selbuf_4 buffer_s1 (.A(\s_q[1] ), .S_N(\sel_n[1] ), .S(\sel[1] ));

    wt_tgseg8i_1 segment0 (.A0(d[0]), .A1(d[1]), .A2(d[2]), .A3(d[3]),
        .A4(d[4]), .A5(d[5]), .A6(d[6]), .A7(d[7]),
        .S0(\sel[1] ), .S0_N(\sel_n[1] ), .S1(held[2]), .S1_N(held_n[2]),
        .S2(held[3]), .S2_N(held_n[3]), .Y(\mid_n[0] ));

    wt_tgseg8i_1 segment8 (.A0(\mid_n[0] ), .A1(\mid_n[0] ), .A2(\mid_n[0] ),
        .A3(\mid_n[0] ), .A4(\mid_n[0] ), .A5(\mid_n[0] ), .A6(\mid_n[0] ),
        .A7(\mid_n[0] ), .S0(held[4]), .S0_N(held_n[4]), .S1(held[5]),
        .S1_N(held_n[5]), .S2(held[6]), .S2_N(held_n[6]), .Y(tree_y));

    sg13g2_dfrbpq_1 \y$_DFF_PN0_  (.RESET_B(rst_n), .D(tree_y), .Q(y), .CLK(clk));

endmodule
