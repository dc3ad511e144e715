/* Liberty of inv_1 for tests/test_hand.py, written by hand. The table entries at [3][3] are the figures
   the tests compare; every other entry differs from them, so a read from the wrong point shows. */
library ("edgetherm_hv__tt_025C_3v30") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_template") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("0.02, 0.05, 0.1, 0.25");
    index_2("0.0005, 0.001, 0.003, 0.009");
  }
  power_lut_template ("energy_template") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1("0.02, 0.05, 0.1, 0.25");
    index_2("0.0005, 0.001, 0.003, 0.009");
  }
  cell ("edgetherm_hv__inv_1") {
    area : 5.8608;
    cell_leakage_power : 0.0059;
    leakage_power () {
      value : 0.0118;
      when : "!A";
    }
    leakage_power () {
      value : 3.1e-05;
      when : "A";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0043;
      rise_capacitance : 0.0043;
      fall_capacitance : 0.0042;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.003;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_template") {
          index_1("0.02, 0.05, 0.1, 0.25");
          index_2("0.0005, 0.001, 0.003, 0.009");
          values("0.01, 0.02, 0.03, 0.04", \
                 "0.05, 0.06, 0.07, 0.08", \
                 "0.09, 0.1, 0.11, 0.12", \
                 "0.13, 0.14, 0.15, 0.177");
        }
        cell_fall ("delay_template") {
          index_1("0.02, 0.05, 0.1, 0.25");
          index_2("0.0005, 0.001, 0.003, 0.009");
          values("0.01, 0.02, 0.03, 0.04", \
                 "0.05, 0.06, 0.07, 0.08", \
                 "0.09, 0.1, 0.11, 0.12", \
                 "0.13, 0.14, 0.15, 0.143");
        }
        rise_transition ("delay_template") {
          index_1("0.02, 0.05, 0.1, 0.25");
          index_2("0.0005, 0.001, 0.003, 0.009");
          values("0.01, 0.02, 0.03, 0.04", \
                 "0.05, 0.06, 0.07, 0.08", \
                 "0.09, 0.1, 0.11, 0.12", \
                 "0.13, 0.14, 0.15, 0.142");
        }
        fall_transition ("delay_template") {
          index_1("0.02, 0.05, 0.1, 0.25");
          index_2("0.0005, 0.001, 0.003, 0.009");
          values("0.01, 0.02, 0.03, 0.04", \
                 "0.05, 0.06, 0.07, 0.08", \
                 "0.09, 0.1, 0.11, 0.12", \
                 "0.13, 0.14, 0.15, 0.127");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.02, 0.05, 0.1, 0.25");
          index_2("0.0005, 0.001, 0.003, 0.009");
          values("0.001, 0.002, 0.003, 0.004", \
                 "0.005, 0.006, 0.007, 0.008", \
                 "0.009, 0.01, 0.011, 0.012", \
                 "0.013, 0.014, 0.015, 0.0425");
        }
        fall_power ("energy_template") {
          index_1("0.02, 0.05, 0.1, 0.25");
          index_2("0.0005, 0.001, 0.003, 0.009");
          values("0.001, 0.002, 0.003, 0.004", \
                 "0.005, 0.006, 0.007, 0.008", \
                 "0.009, 0.01, 0.011, 0.012", \
                 "0.013, 0.014, 0.015, -0.0069");
        }
      }
    }
  }
}
