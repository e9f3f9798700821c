/* written for the Verilog tests; the table values are arbitrary and unequal on purpose */
library (tocml_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2");
    index_2 ("2, 10, 40");
  }
  cell (tocml_cmos2cml_1) {
    area : 87.0912;
    pin (A) {
      direction : input;
      capacitance : 4;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.085, 0.104, 0.163", "0.099, 0.1181, 0.176", "0.138, 0.157, 0.215");
        }
        cell_fall (delay_3x3) {
          values ("0.147, 0.165, 0.231", "0.161, 0.1774, 0.245", "0.199, 0.218, 0.282");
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
          values ("0.144, 0.162, 0.229", "0.163, 0.1802, 0.247", "0.201, 0.220, 0.313");
        }
        cell_fall (delay_3x3) {
          values ("0.165, 0.173, 0.212", "0.181, 0.1900, 0.229", "0.221, 0.229, 0.279");
        }
      }
    }
  }
}
