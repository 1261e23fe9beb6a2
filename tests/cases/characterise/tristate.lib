/* One three-state inverter, for the specify block tests */
library (tristate) {
  time_unit : "1ns";
  cell (small_tinv) {
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "EN";
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (delay_2x3) {
          values ( \
            "0.101, 0.102, 0.103", \
            "0.111, 0.112, 0.031" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "0.201, 0.202, 0.203", \
            "0.211, 0.212, 0.042" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (slew_2) {
          values ("0.301, 0.013");
        }
        cell_fall (slew_2) {
          values ("0.401, 0.024");
        }
      }
    }
  }
}
