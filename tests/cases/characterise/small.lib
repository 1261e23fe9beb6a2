/* One buffer, for the Liberty reader tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05");
    index_2 ("0.002, 0.008, 0.025");
  }
  lu_table_template (slew_2) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.05");
  }
  cell (small_buf) {
    area : 10.5;
    /* pin (Z) { direction : output; } */
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.011, 0.014, 0.022", \
            "0.015, 0.019, 0.027" \
          );
        }
      }
    }
  }
}
