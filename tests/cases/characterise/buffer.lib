/* One buffer, for the specify block tests */
library (buffer) {
  time_unit : "1ns";
  cell (small_buf) {
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "0.101, 0.102, 0.103", \
            "0.111, 0.112, 0.471" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "0.201, 0.202, 0.203", \
            "0.211, 0.212, 0.493" \
          );
        }
      }
    }
  }
}
