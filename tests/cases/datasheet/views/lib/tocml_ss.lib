/* written for the datasheet tests: two cells and their areas */
library (tocml_ss) {
  time_unit : "1ns";
  cell (tocml_buf_1) {
    area : 61.6896;
  }
  cell (tocml_xor2_1) {
    area : 174.182;
  }
}
