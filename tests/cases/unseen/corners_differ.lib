library (corners_differ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (cell_a) {
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 1, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1.12, 1.3, 3.1", \
            "2.11, 3.1, 13", \
            "3.21, 5.1, 24" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 1, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "2.24, 2.6, 6.2", \
            "4.22, 6.2, 26", \
            "6.42, 10.2, 48" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 1, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "3.36, 3.9, 9.3", \
            "6.33, 9.3, 39", \
            "9.63, 15.3, 72" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 1, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "4.48, 5.2, 12.4", \
            "8.44, 12.4, 52", \
            "12.84, 20.4, 96" \
          );
        }
      }
    }
  }
}
