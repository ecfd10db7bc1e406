library (tc_typ) {
  time_unit : "1ns";
  cell (tc_other) {
    area : 1;
  }
  cell (tc_buf) {
    area : 61.6896;
    pin (A) {
      direction : input;
      capacitance : 0.024;
    }
    pin (B) {
      direction : input;
      capacitance : 0.021;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (table_tc_buf) {
          index_1 ("0.05, 0.5, 1");
          index_2 ("0.1, 1, 2");
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23", \
            "0.31, 0.32, 0.33" \
          );
        }
        cell_fall (table_tc_buf) {
          index_1 ("0.05, 0.5, 1");
          index_2 ("0.1, 1, 2");
          values ( \
            "0.14, 0.15, 0.16", \
            "0.24, 0.25, 0.26", \
            "0.34, 0.35, 0.36" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (table_tc_buf) {
          index_1 ("0.05, 0.5, 1");
          index_2 ("0.1, 1, 2");
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
        cell_fall (table_tc_buf) {
          index_1 ("0.05, 0.5, 1");
          index_2 ("0.1, 1, 2");
          values ("0.44, 0.45, 0.46", "0.54, 0.55, 0.56", "0.64, 0.65, 0.66");
        }
      }
    }
  }
}
