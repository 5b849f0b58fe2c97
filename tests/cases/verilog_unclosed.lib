/* ==========================================================================
 *  verilog_unclosed.lib -- deliberate test case, cell group never closed
 * ========================================================================== */

library (ivdo_test) {
  time_unit : "1ns";
  cell (ivdo__test_buf_1) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
}
