/* ==========================================================================
 *  verilog_good.lib -- test case, domino OR2 with graded tables
 * ========================================================================== */
/* Entry (i, j) of every table is BASE + 0.1 i + 0.01 j, so each entry is
   unique and the middle one is BASE + 0.22. The bases are 1 (A0 rise),
   2 and 3 (A1 rise and fall), 4 and 5 (CLK rise and fall); slew tables
   start at 7. */

library (ivdo_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (test_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
    index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
  }
  cell (ivdo__test_or2_1) {
    area : 5.0;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    leakage_power () { value : 1; when : "CLK&!A0&!A1"; }
    pin (A0) { direction : input; capacitance : 0.001; }
    pin (A1) { direction : input; capacitance : 0.001; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "CLK&(A0|A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "1.00, 1.01, 1.02, 1.03, 1.04", \
                   "1.10, 1.11, 1.12, 1.13, 1.14", \
                   "1.20, 1.21, 1.22, 1.23, 1.24", \
                   "1.30, 1.31, 1.32, 1.33, 1.34", \
                   "1.40, 1.41, 1.42, 1.43, 1.44" );
        }
        rise_transition (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "9.00, 9.01, 9.02, 9.03, 9.04", \
                   "9.10, 9.11, 9.12, 9.13, 9.14", \
                   "9.20, 9.21, 9.22, 9.23, 9.24", \
                   "9.30, 9.31, 9.32, 9.33, 9.34", \
                   "9.40, 9.41, 9.42, 9.43, 9.44" );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (scalar) { values ("0.001"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "2.00, 2.01, 2.02, 2.03, 2.04", \
                   "2.10, 2.11, 2.12, 2.13, 2.14", \
                   "2.20, 2.21, 2.22, 2.23, 2.24", \
                   "2.30, 2.31, 2.32, 2.33, 2.34", \
                   "2.40, 2.41, 2.42, 2.43, 2.44" );
        }
        /* indexes from the template */
        cell_fall (test_delay_5x5) {
          values ( "3.00, 3.01, 3.02, 3.03, 3.04", \
                   "3.10, 3.11, 3.12, 3.13, 3.14", \
                   "3.20, 3.21, 3.22, 3.23, 3.24", \
                   "3.30, 3.31, 3.32, 3.33, 3.34", \
                   "3.40, 3.41, 3.42, 3.43, 3.44" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "4.00, 4.01, 4.02, 4.03, 4.04", \
                   "4.10, 4.11, 4.12, 4.13, 4.14", \
                   "4.20, 4.21, 4.22, 4.23, 4.24", \
                   "4.30, 4.31, 4.32, 4.33, 4.34", \
                   "4.40, 4.41, 4.42, 4.43, 4.44" );
        }
        rise_transition (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "8.00, 8.01, 8.02, 8.03, 8.04", \
                   "8.10, 8.11, 8.12, 8.13, 8.14", \
                   "8.20, 8.21, 8.22, 8.23, 8.24", \
                   "8.30, 8.31, 8.32, 8.33, 8.34", \
                   "8.40, 8.41, 8.42, 8.43, 8.44" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "5.00, 5.01, 5.02, 5.03, 5.04", \
                   "5.10, 5.11, 5.12, 5.13, 5.14", \
                   "5.20, 5.21, 5.22, 5.23, 5.24", \
                   "5.30, 5.31, 5.32, 5.33, 5.34", \
                   "5.40, 5.41, 5.42, 5.43, 5.44" );
        }
        fall_transition (test_delay_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.43, 1.5");
          index_2 ("0.0005, 0.002, 0.009, 0.04, 0.17");
          values ( "7.00, 7.01, 7.02, 7.03, 7.04", \
                   "7.10, 7.11, 7.12, 7.13, 7.14", \
                   "7.20, 7.21, 7.22, 7.23, 7.24", \
                   "7.30, 7.31, 7.32, 7.33, 7.34", \
                   "7.40, 7.41, 7.42, 7.43, 7.44" );
        }
      }
    }
  }
}
