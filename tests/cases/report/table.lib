library (table) {
  cell (one) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "1.0, 2.0, 4.0", \
            "3.0, 6.0, 12.0" \
          );
        }
        cell_fall (slew) {
          index_1 ("0.1, 0.3, 0.7");
          values ( \
            "5.0, 1.0, 9.0" \
          );
        }
      }
    }
  }
}
