/* Cells for the margin and pass-output reader of whittle.timing */
library (case_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_pass) {
    /* select-arc margin with sg13g2_inv_1 driving the data pins: 0.058283 ns */
    area : 10.8864;
    pin (A0) {
      direction : "input";
      capacitance : 0.00693;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00751;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00378;
    }
    pin (S_N) {
      direction : "input";
      capacitance : 0.00372;
    }
    pin (Y) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.0234;
    }
  }
  cell (case_driven) {
    area : 18.144;
    pin (A0) {
      direction : "input";
      capacitance : 0.00782;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00764;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00563;
    }
    pin (S_N) {
      direction : "input";
      capacitance : 0.00562;
    }
    pin (Y) {
      direction : "output";
      function : "!((!S&A0)|(S&A1))";
      max_capacitance : 0.3;
    }
  }
}
