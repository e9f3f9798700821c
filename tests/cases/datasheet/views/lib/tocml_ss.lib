/* written for the datasheet tests: the cells' areas and the converters' delay tables */
library (tocml_ss) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2");
    index_2 ("2, 10, 40");
  }
  cell (tocml_buf_1) {
    area : 61.6896;
  }
  cell (tocml_xor2_1) {
    area : 174.182;
  }
  cell (tocml_drv_1) {
    area : 61.6896;
  }
  cell (tocml_cmos2cml_1) {
    area : 90.7200;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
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
    pin (A) {
      direction : input;
    }
    pin (A_N) {
      direction : input;
    }
    pin (Y) {
      direction : output;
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
