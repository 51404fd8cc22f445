// ---------------------------------------------------------------------------
// driven.v
// wt_tgmux2_1 behind kit drivers, data and select paths
// ---------------------------------------------------------------------------

module driven (
    input  din,
    input  hold,
    input  s_data,
    input  sn_data,
    input  sin,
    input  d0,
    input  d1,
    output y_data,
    output y_select
);

    wire a0_data, a1_data;
    wire a0_select, a1_select, select_in, s, s_n;

    // data arc: A0 driven, A1 held low, S = 0
    sg13g2_inv_1 data_driver (.A(din),  .Y(a0_data));
    sg13g2_inv_1 data_hold   (.A(hold), .Y(a1_data));
    wt_tgmux2_1  data_mux    (.A0(a0_data), .A1(a1_data), .S(s_data), .S_N(sn_data),
                              .Y(y_data));

    // select arc: the pair from wt_selbuf_4, both data pins driven
    sg13g2_buf_1 select_input  (.A(sin), .X(select_in));
    wt_selbuf_4  select_buffer (.A(select_in), .S(s), .S_N(s_n));
    sg13g2_inv_1 select_a0     (.A(d0), .Y(a0_select));
    sg13g2_inv_1 select_a1     (.A(d1), .Y(a1_select));
    wt_tgmux2_1  select_mux    (.A0(a0_select), .A1(a1_select), .S(s), .S_N(s_n),
                                .Y(y_select));

endmodule
