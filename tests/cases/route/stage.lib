/* Stage cells of the 8:1 candidate n3_k2_tg1_d1 with pins only, a test case for the instance check */
library (route_case) {
  cell (wts_tgmux2_n740_p1120) {
    area : 10;
    pin (A0) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S_N) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
    }
  }
  cell (wts_tmux2i_n1480_p2240) {
    area : 10;
    pin (A0) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S_N) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!((!S&A0)|(S&A1))";
    }
  }
  cell (wts_selbuf_f4) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "output";
      function : "A";
    }
    pin (S_N) {
      direction : "output";
      function : "!A";
    }
  }
  cell (wts_selbuf_f2) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "output";
      function : "A";
    }
    pin (S_N) {
      direction : "output";
      function : "!A";
    }
  }
  cell (wts_selbuf_f1) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "output";
      function : "A";
    }
    pin (S_N) {
      direction : "output";
      function : "!A";
    }
  }
}
