library (tc_lowswing_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_fall : 37.5;
  slew_lower_threshold_pct_rise : 37.5;
  slew_upper_threshold_pct_fall : 62.5;
  slew_upper_threshold_pct_rise : 62.5;
  nom_voltage : 1.2;
  cell (tc_lsin) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_tc_lsin) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 2");
          values ( \
            "0.321574, 1.36129", \
            "0.246574, 1.28629" \
          );
        }
        rise_transition (table_tc_lsin) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 2");
          values ( \
            "0.255413, 1.02165", \
            "0.255413, 1.02165" \
          );
        }
        cell_fall (table_tc_lsin) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 2");
          values ( \
            "1.06472, 4.18388", \
            "1.13972, 4.25888" \
          );
        }
        fall_transition (table_tc_lsin) {
          index_1 ("0.05, 0.2");
          index_2 ("0.5, 2");
          values ( \
            "0.766238, 3.06495", \
            "0.766238, 3.06495" \
          );
        }
      }
    }
  }
}
