/* ==========================================================================
 *  verilog_no_delay.lib -- deliberate test case, arc with slew tables only
 * ========================================================================== */

library (ivdo_test) {
  time_unit : "1ns";
  cell (ivdo__test_buf_1) {
    pin (A) { direction : input; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (test_delay_3x3) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.10, 0.11, 0.12", \
                  "0.20, 0.21, 0.22", \
                  "0.30, 0.31, 0.32");
        }
      }
    }
  }
}
