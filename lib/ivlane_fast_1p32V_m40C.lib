library (ivlane_fast_1p32V_m40C) {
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
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ivlane_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ivlane_fast_1p32V_m40C;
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
    cell_leakage_power : 3052.82;
    leakage_power () {
      value : 4272.92;
      when : "!A";
    }
    leakage_power () {
      value : 1832.73;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0264497;
      rise_capacitance : 0.0264366;
      fall_capacitance : 0.0264497;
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
            "0.034512, 0.0818529, 0.15668, 0.36374, 0.579259", \
            "0.062746, 0.110669, 0.18562, 0.392845, 0.608316", \
            "0.106431, 0.159315, 0.233632, 0.44035, 0.656073", \
            "0.18998, 0.25943, 0.33481, 0.54102, 0.75653", \
            "0.25632, 0.3397, 0.42237, 0.63247, 0.84897" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0099768, 0.0696393, 0.179955, 0.487157, 0.806581", \
            "0.013604, 0.070024, 0.180178, 0.487407, 0.806609", \
            "0.024201, 0.073503, 0.181156, 0.487432, 0.807583", \
            "0.05119, 0.09482, 0.1903, 0.49116, 0.81033", \
            "0.0763, 0.12301, 0.20839, 0.50227, 0.81885" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.037893, 0.0806628, 0.143634, 0.316711, 0.496977", \
            "0.065301, 0.108886, 0.171597, 0.344845, 0.524766", \
            "0.105625, 0.155074, 0.217621, 0.390211, 0.569692", \
            "0.17257, 0.23738, 0.30368, 0.47594, 0.65563", \
            "0.21616, 0.29349, 0.36825, 0.54566, 0.72754" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0108987, 0.0582583, 0.145312, 0.389753, 0.644026", \
            "0.01423, 0.058716, 0.145239, 0.389637, 0.644783", \
            "0.025728, 0.06464, 0.147443, 0.389883, 0.645192", \
            "0.05264, 0.0884, 0.16014, 0.39504, 0.64843", \
            "0.07769, 0.1153, 0.18168, 0.40861, 0.65817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0993568, 0.111398, 0.113893, 0.112732, 0.110562", \
            "0.1044, 0.107573, 0.112111, 0.112362, 0.110535", \
            "0.135424, 0.123196, 0.124492, 0.126036, 0.125239", \
            "0.278522, 0.221584, 0.21236, 0.222577, 0.216117", \
            "0.46564, 0.371221, 0.354082, 0.346836, 0.356084" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.145744, 0.159353, 0.160914, 0.161672, 0.161868", \
            "0.151631, 0.158164, 0.162391, 0.163952, 0.164447", \
            "0.186982, 0.175113, 0.178286, 0.180715, 0.18292", \
            "0.333387, 0.274827, 0.273213, 0.274151, 0.274715", \
            "0.52032, 0.423484, 0.413499, 0.410859, 0.410241" \
          );
        }
      }
    }
  }
}
