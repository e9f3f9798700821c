/* test input of tests/test_loads.py: two corners of a few cells, with unequal pin capacitances and limits */
library (tocml_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  cell (tocml_buf_1) {
    pin (A) {
      direction : input;
      capacitance : 19;
    }
    pin (A_N) {
      direction : input;
      capacitance : 21;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 95;
      timing () {
        related_pin : "A";
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      max_capacitance : 96;
      timing () {
        related_pin : "A";
      }
    }
  }
  cell (tocml_tie_1) {
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "1";
    }
    pin (Y_N) {
      direction : output;
      function : "0";
    }
  }
  cell (tocml_and2_1) {
    pin (A) {
      direction : input;
      capacitance : 16;
    }
    pin (A_N) {
      direction : input;
      capacitance : 15;
    }
    pin (B) {
      direction : input;
      capacitance : 90;
    }
    pin (B_N) {
      direction : input;
      capacitance : 90;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      max_capacitance : 100;
      timing () {
        related_pin : "A";
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 100;
      timing () {
        related_pin : "A";
      }
    }
  }
  cell (tocml_drv_1) {
    pin (A) {
      direction : input;
      capacitance : 19;
    }
    pin (A_N) {
      direction : input;
      capacitance : 19;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 100;
      timing () {
        related_pin : "A";
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      max_capacitance : 100;
      timing () {
        related_pin : "A";
      }
    }
  }
  cell (tocml_cml2cmos_1) {
    pin (A) {
      direction : input;
      capacitance : 11;
    }
    pin (A_N) {
      direction : input;
      capacitance : 24;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 30;
      timing () {
        related_pin : "A";
      }
    }
  }
}
