/* written for the datasheet tests: the cells' areas, pin capacitances, leakage and the converters' delay tables */
library (tocml_ss) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2");
    index_2 ("2, 10, 40");
  }
  cell (tocml_buf_1) {
    area : 61.6896;
    cell_leakage_power : 107027;
    leakage_power () {
      when : "!A";
      value : 107027;
    }
    leakage_power () {
      when : "A";
      value : 107027;
    }
    pin (A) {
      direction : input;
      capacitance : 15.2143;
    }
    pin (A_N) {
      direction : input;
      capacitance : 15.131;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 160;
    }
    pin (Y_N) {
      direction : output;
      max_capacitance : 160;
    }
  }
  cell (tocml_tie_1) {
    area : 61.6896;
    cell_leakage_power : 106939;
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 160;
    }
    pin (Y_N) {
      direction : output;
      max_capacitance : 160;
    }
  }
  cell (tocml_xor2_1) {
    area : 174.182;
    cell_leakage_power : 106034;
    leakage_power () {
      when : "!A & !B";
      value : 106045;
    }
    leakage_power () {
      when : "!A & B";
      value : 106000;
    }
    leakage_power () {
      when : "A & !B";
      value : 106045;
    }
    leakage_power () {
      when : "A & B";
      value : 106045;
    }
    pin (A) {
      direction : input;
      capacitance : 32.6812;
    }
    pin (A_N) {
      direction : input;
      capacitance : 32.1715;
    }
    pin (B) {
      direction : input;
      capacitance : 19.9342;
    }
    pin (B_N) {
      direction : input;
      capacitance : 19.9924;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 160;
    }
    pin (Y_N) {
      direction : output;
      max_capacitance : 160;
    }
  }
  cell (tocml_drv_1) {
    area : 61.6896;
    cell_leakage_power : 107027;
    leakage_power () {
      when : "!A";
      value : 107027;
    }
    leakage_power () {
      when : "A";
      value : 107027;
    }
    pin (A) {
      direction : input;
      capacitance : 15.1972;
    }
    pin (A_N) {
      direction : input;
      capacitance : 15.123;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 160;
    }
    pin (Y_N) {
      direction : output;
      max_capacitance : 160;
    }
  }
  cell (tocml_cmos2cml_1) {
    area : 90.7200;
    leakage_power () {
      when : "!A";
      value : 106940;
    }
    leakage_power () {
      when : "A";
      value : 106939;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (A) {
      direction : input;
      capacitance : 3.66578;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 160;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.0598, 0.0822, 0.176", \
            "0.0657, 0.1031, 0.189", \
            "0.0818, 0.116, 0.238" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0570, 0.0764, 0.167", \
            "0.0621, 0.0962, 0.181", \
            "0.0802, 0.111, 0.231" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      max_capacitance : 160;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.0590, 0.0811, 0.174", \
            "0.0649, 0.1017, 0.187", \
            "0.0809, 0.115, 0.236" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0562, 0.0755, 0.165", \
            "0.0613, 0.0950, 0.179", \
            "0.0793, 0.110, 0.229" \
          );
        }
      }
    }
  }
  cell (tocml_cml2cmos_1) {
    area : 87.0912;
    leakage_power () {
      when : "!A";
      value : 98398.2;
    }
    leakage_power () {
      when : "A";
      value : 98390;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (A) {
      direction : input;
      capacitance : 11.4174;
    }
    pin (A_N) {
      direction : input;
      capacitance : 23.9014;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 160;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.121, 0.142, 0.250", \
            "0.131, 0.1581, 0.266", \
            "0.152, 0.180, 0.325" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.118, 0.137, 0.243", \
            "0.127, 0.1502, 0.258", \
            "0.147, 0.174, 0.316" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.121, 0.142, 0.250", \
            "0.131, 0.1581, 0.266", \
            "0.152, 0.180, 0.325" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.118, 0.137, 0.243", \
            "0.127, 0.1502, 0.258", \
            "0.147, 0.174, 0.316" \
          );
        }
      }
    }
  }
}
