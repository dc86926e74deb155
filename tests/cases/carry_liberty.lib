/* A cut-down Liberty group for tests/test_carry_path.py: pins at the top level of a cell, a timing
   group nested two deep, and a flip-flop whose Q is a state. */
library (case) {
  cell (case_aoi) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0099;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.1, 0.2");
          values ("1, 2");
        }
        cell_fall (delay_template) {
          values ("1, 2");
        }
      }
    }
  }
  cell (case_dff) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
