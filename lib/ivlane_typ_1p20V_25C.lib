library (ivlane_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ivlane_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ivlane_typ_1p20V_25C;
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
    cell_leakage_power : 1794.49;
    leakage_power () {
      value : 2209.85;
      when : "!A";
    }
    leakage_power () {
      value : 1379.14;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0253647;
      rise_capacitance : 0.0253468;
      fall_capacitance : 0.0253647;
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
            "0.0478091, 0.120222, 0.23691, 0.560324, 0.897365", \
            "0.081911, 0.153849, 0.270656, 0.594196, 0.93128", \
            "0.144121, 0.221297, 0.337511, 0.660703, 0.99758", \
            "0.26126, 0.36005, 0.47434, 0.79585, 1.13152", \
            "0.35096, 0.47165, 0.58915, 0.90944, 1.24507" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0143905, 0.106727, 0.276433, 0.748801, 1.24173", \
            "0.016023, 0.106702, 0.276386, 0.749133, 1.24182", \
            "0.029668, 0.109196, 0.276916, 0.749397, 1.24152", \
            "0.06255, 0.1285, 0.28333, 0.752, 1.24255", \
            "0.09509, 0.1591, 0.29649, 0.75768, 1.24661" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0548391, 0.118272, 0.211122, 0.467088, 0.733694", \
            "0.087745, 0.150905, 0.243414, 0.499795, 0.766177", \
            "0.149097, 0.219171, 0.311724, 0.566274, 0.83286", \
            "0.25492, 0.34641, 0.44071, 0.69366, 0.95821", \
            "0.32804, 0.43915, 0.54024, 0.79441, 1.0581" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0165236, 0.0843928, 0.209088, 0.558643, 0.922182", \
            "0.017534, 0.084465, 0.209062, 0.558724, 0.922824", \
            "0.031653, 0.08957, 0.210388, 0.5585, 0.923162", \
            "0.06593, 0.11501, 0.22189, 0.56341, 0.92537", \
            "0.09788, 0.14783, 0.24164, 0.57137, 0.93059" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0808276, 0.0930895, 0.094329, 0.0941812, 0.0935532", \
            "0.0786566, 0.0887417, 0.0914247, 0.0920929, 0.0916569", \
            "0.0864165, 0.0894189, 0.0928999, 0.0949001, 0.0948721", \
            "0.133548, 0.114956, 0.118625, 0.120697, 0.120897", \
            "0.198972, 0.161713, 0.158736, 0.164733, 0.166781" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.117479, 0.129356, 0.130325, 0.130865, 0.130983", \
            "0.11578, 0.126094, 0.127938, 0.129434, 0.129737", \
            "0.125217, 0.128271, 0.131371, 0.133175, 0.134308", \
            "0.174578, 0.155558, 0.157901, 0.160314, 0.160955", \
            "0.240825, 0.201778, 0.201739, 0.203674, 0.204667" \
          );
        }
      }
    }
  }
}
