// ---------------------------------------------------------------------------
// mux64.v
// Routed test block of the whittle-tree row cells
// ---------------------------------------------------------------------------

// The 64:1 tree is the mixed tree of the reference bench, nine
// wt_tgseg8i_1 in two groups of k = 3. Select level i is counted from the
// data side, so s1 is the far select that fans out to all eight segments of
// the first group. Each segment inverts, and the two groups give y = d[sel].
// The 4:1 closes one TG level of wt_tgmux2_1 with wt_tmux2i_1, so z is the
// complement of the selected e.

module mux64 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [63:0] d,
    input  wire        s1, s2, s3, s4, s5, s6,
    input  wire [3:0]  e,
    input  wire        t1, t2,
    output reg         y,
    output reg         z
);

    // -----------------------------------------------------------------------
    // Input registers
    // -----------------------------------------------------------------------

    reg [63:0] d_q;
    reg [6:1]  s_q;
    reg [3:0]  e_q;
    reg [2:1]  t_q;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            d_q <= 64'd0;
            s_q <= 6'd0;
            e_q <= 4'd0;
            t_q <= 2'd0;
        end else begin
            d_q <= d;
            s_q <= {s6, s5, s4, s3, s2, s1};
            e_q <= e;
            t_q <= {t2, t1};
        end

    // -----------------------------------------------------------------------
    // Select buffers
    // -----------------------------------------------------------------------

    wire [6:1] sel;
    wire [6:1] sel_n;
    wire [2:1] tsel;
    wire [2:1] tsel_n;

    wt_selbuf_4 buffer_s1 (.A(s_q[1]), .S(sel[1]), .S_N(sel_n[1]));
    wt_selbuf_4 buffer_s2 (.A(s_q[2]), .S(sel[2]), .S_N(sel_n[2]));
    wt_selbuf_4 buffer_s3 (.A(s_q[3]), .S(sel[3]), .S_N(sel_n[3]));
    wt_selbuf_4 buffer_s4 (.A(s_q[4]), .S(sel[4]), .S_N(sel_n[4]));
    wt_selbuf_4 buffer_s5 (.A(s_q[5]), .S(sel[5]), .S_N(sel_n[5]));
    wt_selbuf_4 buffer_s6 (.A(s_q[6]), .S(sel[6]), .S_N(sel_n[6]));
    wt_selbuf_4 buffer_t1 (.A(t_q[1]), .S(tsel[1]), .S_N(tsel_n[1]));
    wt_selbuf_4 buffer_t2 (.A(t_q[2]), .S(tsel[2]), .S_N(tsel_n[2]));

    // -----------------------------------------------------------------------
    // 64:1 mixed tree
    // -----------------------------------------------------------------------

    wire [7:0] mid_n;
    wire       tree_y;

    wt_tgseg8i_1 segment0 (
        .A0(d_q[0]), .A1(d_q[1]), .A2(d_q[2]), .A3(d_q[3]),
        .A4(d_q[4]), .A5(d_q[5]), .A6(d_q[6]), .A7(d_q[7]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[0]));

    wt_tgseg8i_1 segment1 (
        .A0(d_q[8]), .A1(d_q[9]), .A2(d_q[10]), .A3(d_q[11]),
        .A4(d_q[12]), .A5(d_q[13]), .A6(d_q[14]), .A7(d_q[15]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[1]));

    wt_tgseg8i_1 segment2 (
        .A0(d_q[16]), .A1(d_q[17]), .A2(d_q[18]), .A3(d_q[19]),
        .A4(d_q[20]), .A5(d_q[21]), .A6(d_q[22]), .A7(d_q[23]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[2]));

    wt_tgseg8i_1 segment3 (
        .A0(d_q[24]), .A1(d_q[25]), .A2(d_q[26]), .A3(d_q[27]),
        .A4(d_q[28]), .A5(d_q[29]), .A6(d_q[30]), .A7(d_q[31]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[3]));

    wt_tgseg8i_1 segment4 (
        .A0(d_q[32]), .A1(d_q[33]), .A2(d_q[34]), .A3(d_q[35]),
        .A4(d_q[36]), .A5(d_q[37]), .A6(d_q[38]), .A7(d_q[39]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[4]));

    wt_tgseg8i_1 segment5 (
        .A0(d_q[40]), .A1(d_q[41]), .A2(d_q[42]), .A3(d_q[43]),
        .A4(d_q[44]), .A5(d_q[45]), .A6(d_q[46]), .A7(d_q[47]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[5]));

    wt_tgseg8i_1 segment6 (
        .A0(d_q[48]), .A1(d_q[49]), .A2(d_q[50]), .A3(d_q[51]),
        .A4(d_q[52]), .A5(d_q[53]), .A6(d_q[54]), .A7(d_q[55]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[6]));

    wt_tgseg8i_1 segment7 (
        .A0(d_q[56]), .A1(d_q[57]), .A2(d_q[58]), .A3(d_q[59]),
        .A4(d_q[60]), .A5(d_q[61]), .A6(d_q[62]), .A7(d_q[63]),
        .S0(sel[1]), .S0_N(sel_n[1]), .S1(sel[2]), .S1_N(sel_n[2]), .S2(sel[3]), .S2_N(sel_n[3]),
        .Y(mid_n[7]));

    wt_tgseg8i_1 segment8 (
        .A0(mid_n[0]), .A1(mid_n[1]), .A2(mid_n[2]), .A3(mid_n[3]),
        .A4(mid_n[4]), .A5(mid_n[5]), .A6(mid_n[6]), .A7(mid_n[7]),
        .S0(sel[4]), .S0_N(sel_n[4]), .S1(sel[5]), .S1_N(sel_n[5]), .S2(sel[6]), .S2_N(sel_n[6]),
        .Y(tree_y));

    // -----------------------------------------------------------------------
    // 4:1 of one TG level and one tri-state level
    // -----------------------------------------------------------------------

    wire [1:0] pass;
    wire       quad_n;

    wt_tgmux2_1 pass0 (.A0(e_q[0]), .A1(e_q[1]), .S(tsel[1]), .S_N(tsel_n[1]), .Y(pass[0]));
    wt_tgmux2_1 pass1 (.A0(e_q[2]), .A1(e_q[3]), .S(tsel[1]), .S_N(tsel_n[1]), .Y(pass[1]));
    wt_tmux2i_1 close (.A0(pass[0]), .A1(pass[1]), .S(tsel[2]), .S_N(tsel_n[2]), .Y(quad_n));

    // -----------------------------------------------------------------------
    // Output registers
    // -----------------------------------------------------------------------

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            y <= 1'b0;
            z <= 1'b0;
        end else begin
            y <= tree_y;
            z <= quad_n;
        end

endmodule
