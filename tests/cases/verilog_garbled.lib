/* ==========================================================================
 *  verilog_garbled.lib -- deliberate test case, attribute without its colon
 * ========================================================================== */

library (ivdo_test) {
  time_unit : "1ns";
  cell (ivdo__test_buf_1) {
    pin (A) { direction input; }
    pin (X) { direction : output; function : "A"; }
  }
}
