library (ivlane_slow_1p08V_125C) {
  comment : "Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ivlane_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ivlane_slow_1p08V_125C;
  lu_table_template (table_iv_buf_24) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
  }
  power_lut_template (energy_iv_buf_24) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
  }
  cell (iv_buf_24) {
    area : 61.6896;
    cell_leakage_power : 9962.85;
    leakage_power () {
      value : 12556.2;
      when : "!A";
    }
    leakage_power () {
      value : 7369.52;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0243554;
      rise_capacitance : 0.0243256;
      fall_capacitance : 0.0243554;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 7.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0717939, 0.182097, 0.362003, 0.86114, 1.38089", \
            "0.107876, 0.217713, 0.397819, 0.897054, 1.41682", \
            "0.193041, 0.306521, 0.486146, 0.98538, 1.50517", \
            "0.36127, 0.50169, 0.67837, 1.17493, 1.69358", \
            "0.489, 0.66076, 0.83687, 1.33071, 1.84835" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0221381, 0.161379, 0.417909, 1.13238, 1.87674", \
            "0.022981, 0.161477, 0.417925, 1.13241, 1.87676", \
            "0.035921, 0.162494, 0.417942, 1.13242, 1.87675", \
            "0.07943, 0.18061, 0.42344, 1.13385, 1.87719", \
            "0.12004, 0.21298, 0.43474, 1.13845, 1.87983" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0809886, 0.181425, 0.332438, 0.749596, 1.18367", \
            "0.115869, 0.216086, 0.367243, 0.78451, 1.21864", \
            "0.200865, 0.30547, 0.456253, 0.87353, 1.30774", \
            "0.36142, 0.49286, 0.64306, 1.05812, 1.49089", \
            "0.47451, 0.63383, 0.78696, 1.1995, 1.63167" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0250271, 0.133996, 0.333809, 0.892994, 1.47569", \
            "0.025872, 0.134087, 0.33384, 0.893019, 1.47571", \
            "0.037799, 0.136169, 0.333944, 0.893023, 1.47572", \
            "0.0827, 0.16121, 0.34372, 0.89584, 1.47684", \
            "0.124, 0.19679, 0.36015, 0.90262, 1.48135" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0654943, 0.075305, 0.0762736, 0.0758529, 0.0747766", \
            "0.0637726, 0.0729011, 0.0747164, 0.0748466, 0.0739323", \
            "0.0647998, 0.0704329, 0.0731338, 0.074452, 0.0740669", \
            "0.081743, 0.0783876, 0.0807678, 0.0831875, 0.0838824", \
            "0.108885, 0.0954207, 0.0968504, 0.0991513, 0.10017" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0941103, 0.103824, 0.104822, 0.105266, 0.105389", \
            "0.0923068, 0.101372, 0.102955, 0.103727, 0.104038", \
            "0.0937718, 0.0997934, 0.102398, 0.104002, 0.104614", \
            "0.111791, 0.107163, 0.109747, 0.112015, 0.112878", \
            "0.138777, 0.123553, 0.12516, 0.127429, 0.12835" \
          );
        }
      }
    }
  }
}
