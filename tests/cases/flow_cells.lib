library (flow_cells) {
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_buf_2) {
    pin (X) {
      direction : "output";
      function : "A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_dlygate4sd3_1) {
    pin (X) {
      direction : "output";
      function : "A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_antennanp) {
    pin (A) {
      direction : "input";
    }
  }
}
