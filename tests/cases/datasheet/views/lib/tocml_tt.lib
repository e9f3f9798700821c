/* written for the datasheet tests: the cells' areas, pin capacitances, leakage and the converters' delay tables */
library (tocml_tt) {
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
    cell_leakage_power : 146676;
    leakage_power () {
      when : "!A";
      value : 146653;
    }
    leakage_power () {
      when : "A";
      value : 146700;
    }
    pin (A) {
      direction : input;
      capacitance : 16.4252;
    }
    pin (A_N) {
      direction : input;
      capacitance : 16.3333;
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
      max_capacitance : 40;
    }
  }
  cell (tocml_tie_1) {
    area : 61.6896;
    cell_leakage_power : 146587;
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
    cell_leakage_power : 145646;
    leakage_power () {
      when : "!A & !B";
      value : 145600;
    }
    leakage_power () {
      when : "!A & B";
      value : 145633;
    }
    leakage_power () {
      when : "A & !B";
      value : 145700;
    }
    leakage_power () {
      when : "A & B";
      value : 145650;
    }
    pin (A) {
      direction : input;
      capacitance : 33.6676;
    }
    pin (A_N) {
      direction : input;
      capacitance : 33.155;
    }
    pin (B) {
      direction : input;
      capacitance : 20.9758;
    }
    pin (B_N) {
      direction : input;
      capacitance : 21.0322;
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
    cell_leakage_power : 146653;
    leakage_power () {
      when : "!A";
      value : 146653;
    }
    leakage_power () {
      when : "A";
      value : 146653;
    }
    pin (A) {
      direction : input;
      capacitance : 16.4089;
    }
    pin (A_N) {
      direction : input;
      capacitance : 16.327;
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
      value : 146587;
    }
    leakage_power () {
      when : "A";
      value : 146590;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (A) {
      direction : input;
      capacitance : 3.79754;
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
            "0.0512, 0.0704, 0.151", \
            "0.0563, 0.0853, 0.162", \
            "0.0701, 0.0992, 0.204" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0488, 0.0655, 0.143", \
            "0.0532, 0.0791, 0.155", \
            "0.0687, 0.0950, 0.198" \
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
            "0.0521, 0.0715, 0.153", \
            "0.0570, 0.0868, 0.164", \
            "0.0712, 0.101, 0.207" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0475, 0.0640, 0.141", \
            "0.0519, 0.0779, 0.152", \
            "0.0674, 0.0938, 0.196" \
          );
        }
      }
    }
  }
  cell (tocml_cml2cmos_1) {
    area : 87.0912;
    leakage_power () {
      when : "!A";
      value : 139823;
    }
    leakage_power () {
      when : "A";
      value : 139800;
    }
    pin (VBN) {
      direction : input;
    }
    pin (PDN) {
      direction : input;
    }
    pin (A) {
      direction : input;
      capacitance : 11.9069;
    }
    pin (A_N) {
      direction : input;
      capacitance : 26.1228;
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
            "0.0861, 0.101, 0.178", \
            "0.0930, 0.1123, 0.189", \
            "0.108, 0.128, 0.231" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0992, 0.118, 0.201", \
            "0.107, 0.1347, 0.215", \
            "0.126, 0.151, 0.262" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.0861, 0.101, 0.178", \
            "0.0930, 0.1123, 0.189", \
            "0.108, 0.128, 0.231" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0992, 0.118, 0.201", \
            "0.107, 0.1347, 0.215", \
            "0.126, 0.151, 0.262" \
          );
        }
      }
    }
  }
}
