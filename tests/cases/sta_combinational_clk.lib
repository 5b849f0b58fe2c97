/* Deliberate test case: the wrong timing form of the cell, never a model. */
/* ==========================================================================
 *  sta_combinational_clk.lib -- fd_or8 with a combinational CLK arc
 * ==========================================================================
 * CLK is an ordinary input with a combinational, positive_unate arc to X,
 * so the clock runs through the cell onto X. The table values are flat
 * placeholders. */

library (sta_combinational_clk) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;

  cell (ivdo__fd_or8_1) {
    area : 17.5168;
    pin (A0) { direction : input; capacitance : 0.001; }
    pin (A1) { direction : input; capacitance : 0.001; }
    pin (A2) { direction : input; capacitance : 0.001; }
    pin (A3) { direction : input; capacitance : 0.001; }
    pin (A4) { direction : input; capacitance : 0.001; }
    pin (A5) { direction : input; capacitance : 0.001; }
    pin (A6) { direction : input; capacitance : 0.001; }
    pin (A7) { direction : input; capacitance : 0.001; }
    pin (CLK) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)";
      timing () {
        related_pin : "A0 A1 A2 A3 A4 A5 A6 A7";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.1"); }
      }
    }
  }
}
