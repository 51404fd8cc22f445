// Routed netlist of the 8:1 candidate n3_k2_tg1_d1, 6_final.v of OpenROAD-flow-scripts, kept as a test case
module tree (d0,
    d1,
    d2,
    d3,
    d4,
    d5,
    d6,
    d7,
    sin1,
    sin2,
    sin3,
    y);
 input d0;
 input d1;
 input d2;
 input d3;
 input d4;
 input d5;
 input d6;
 input d7;
 input sin1;
 input sin2;
 input sin3;
 output y;

 wire n1_0;
 wire n1_1;
 wire n1_2;
 wire n1_3;
 wire n2_0;
 wire n2_1;
 wire s1;
 wire s1_n;
 wire s2;
 wire s2_n;
 wire s3;
 wire s3_n;

 wts_tmux2i_n1480_p2240 mux1_0 (.A0(d0),
    .A1(d1),
    .S_N(s1_n),
    .S(s1),
    .Y(n1_0));
 wts_tmux2i_n1480_p2240 mux1_1 (.A0(d2),
    .A1(d3),
    .S_N(s1_n),
    .S(s1),
    .Y(n1_1));
 wts_tmux2i_n1480_p2240 mux1_2 (.A0(d4),
    .A1(d5),
    .S_N(s1_n),
    .S(s1),
    .Y(n1_2));
 wts_tmux2i_n1480_p2240 mux1_3 (.A0(d6),
    .A1(d7),
    .S_N(s1_n),
    .S(s1),
    .Y(n1_3));
 wts_tgmux2_n740_p1120 mux2_0 (.A0(n1_0),
    .Y(n2_0),
    .A1(n1_1),
    .S(s2),
    .S_N(s2_n));
 wts_tgmux2_n740_p1120 mux2_1 (.A0(n1_2),
    .Y(n2_1),
    .A1(n1_3),
    .S(s2),
    .S_N(s2_n));
 wts_tmux2i_n1480_p2240 mux3_0 (.A0(n2_0),
    .A1(n2_1),
    .S_N(s3_n),
    .S(s3),
    .Y(y));
 wts_selbuf_f4 selbuf1 (.A(sin1),
    .S_N(s1_n),
    .S(s1));
 wts_selbuf_f2 selbuf2 (.A(sin2),
    .S_N(s2_n),
    .S(s2));
 wts_selbuf_f1 selbuf3 (.A(sin3),
    .S_N(s3_n),
    .S(s3));
endmodule
