/* tc_linear: a hand-made Liberty with tables linear in slew and load, for the fanout-of-4 look-up */
library (tc_linear) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (t4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (tc_inv) {
    area : 4.5;
    cell_leakage_power : 12;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
      cell_rise (t4) {
        index_1 ("0.02, 0.1, 0.5, 1.0");
        index_2 ("0.001, 0.01, 0.05, 0.1");
        values ( \
        "0.057, 0.102, 0.302, 0.552", \
        "0.065, 0.11, 0.31, 0.56", \
        "0.105, 0.15, 0.35, 0.6", \
        "0.155, 0.2, 0.4, 0.65" \
        );
      }
      cell_fall (t4) {
        index_1 ("0.02, 0.1, 0.5, 1.0");
        index_2 ("0.001, 0.01, 0.05, 0.1");
        values ( \
        "0.045, 0.072, 0.192, 0.342", \
        "0.053, 0.08, 0.2, 0.35", \
        "0.093, 0.12, 0.24, 0.39", \
        "0.143, 0.17, 0.29, 0.44" \
        );
      }
      rise_transition (t4) {
        index_1 ("0.02, 0.1, 0.5, 1.0");
        index_2 ("0.001, 0.01, 0.05, 0.1");
        values ( \
        "0.132, 0.24, 0.72, 1.32", \
        "0.132, 0.24, 0.72, 1.32", \
        "0.132, 0.24, 0.72, 1.32", \
        "0.132, 0.24, 0.72, 1.32" \
        );
      }
      fall_transition (t4) {
        index_1 ("0.02, 0.1, 0.5, 1.0");
        index_2 ("0.001, 0.01, 0.05, 0.1");
        values ( \
        "0.088, 0.16, 0.48, 0.88", \
        "0.088, 0.16, 0.48, 0.88", \
        "0.088, 0.16, 0.48, 0.88", \
        "0.088, 0.16, 0.48, 0.88" \
        );
      }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
  }
}
