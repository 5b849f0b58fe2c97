/* ==========================================================================
 *  views_good.lib -- test case, dfd cell with VREF as a signal input
 * ========================================================================== */

library (views_good) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  cell (ivdo__dfd_or8_1) {
    area : 0;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0006;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (VREF) {
      direction : input;
      capacitance : 0.006;
    }
    pin (X) {
      direction : output;
      function : "CLK&A0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.3"); }
      }
    }
  }
}
