/* Deliberate test case: a Liberty file with a syntax error, never a model. */
/* ==========================================================================
 *  lib_garbled.lib -- pin group whose name is not closed
 * ========================================================================== */

library (lib_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (ivdo__fd_or8_1) {
    pin (A0 { direction : input; capacitance : 0.001; }
  }
}
