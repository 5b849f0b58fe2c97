/* ==========================================================================
 *  verilog_no_function.lib -- deliberate test case, output without function
 * ========================================================================== */

library (ivdo_test) {
  time_unit : "1ns";
  cell (ivdo__test_buf_1) {
    pin (A) { direction : input; }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.2"); }
      }
    }
  }
}
