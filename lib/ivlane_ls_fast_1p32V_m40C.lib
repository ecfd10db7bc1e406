library (ivlane_ls_fast_1p32V_m40C) {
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
  slew_lower_threshold_pct_fall : 35.9;
  slew_lower_threshold_pct_rise : 35.9;
  slew_upper_threshold_pct_fall : 64.1;
  slew_upper_threshold_pct_rise : 64.1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ivlane_ls_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ivlane_ls_fast_1p32V_m40C;
  lu_table_template (table_iv_lsdrv_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
    index_2 ("0.02, 0.09, 0.4, 1.6, 6");
  }
  power_lut_template (energy_iv_lsdrv_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
    index_2 ("0.02, 0.09, 0.4, 1.6, 6");
  }
  cell (iv_lsdrv_4) {
    area : 351.994;
    cell_leakage_power : 3.71132e+06;
    leakage_power () {
      value : 1.54511e+06;
      when : "!A";
    }
    leakage_power () {
      value : 5.87752e+06;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0547272;
      rise_capacitance : 0.0547272;
      fall_capacitance : 0.0526496;
      max_transition : 0.3294;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 6;
      min_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.115062, 0.119798, 0.134593, 0.167431, 0.23666", \
            "0.141557, 0.146401, 0.161227, 0.194042, 0.26325", \
            "0.170604, 0.175894, 0.191154, 0.224353, 0.293886", \
            "0.199038, 0.204532, 0.219509, 0.251875, 0.32113", \
            "0.212743, 0.218347, 0.233478, 0.26595, 0.334033" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.02324, 0.025506, 0.033815, 0.054065, 0.111366", \
            "0.022979, 0.025158, 0.03337, 0.05386, 0.111373", \
            "0.022913, 0.024933, 0.032887, 0.053565, 0.111165", \
            "0.022571, 0.024398, 0.031683, 0.05184, 0.110132", \
            "0.022872, 0.024683, 0.031381, 0.049493, 0.107472" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.10387, 0.107698, 0.119874, 0.148285, 0.213897", \
            "0.126345, 0.130262, 0.142513, 0.170726, 0.236158", \
            "0.147649, 0.151873, 0.164482, 0.192712, 0.258182", \
            "0.167953, 0.172409, 0.185238, 0.213629, 0.278922", \
            "0.174786, 0.17911, 0.192028, 0.220133, 0.285283" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.018506, 0.020573, 0.027487, 0.046257, 0.106721", \
            "0.017959, 0.019942, 0.026925, 0.045946, 0.106592", \
            "0.017542, 0.019511, 0.026454, 0.045559, 0.106741", \
            "0.016839, 0.01872, 0.025631, 0.045119, 0.106064", \
            "0.016776, 0.018533, 0.025034, 0.043757, 0.105398" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.447185, 0.453351, 0.474628, 0.520431, 0.620194", \
            "0.457829, 0.464991, 0.487599, 0.533784, 0.634507", \
            "0.477566, 0.486109, 0.510337, 0.557737, 0.660025", \
            "0.481828, 0.494315, 0.523406, 0.574634, 0.674348", \
            "0.490118, 0.50033, 0.522953, 0.569864, 0.679797" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.507534, 0.512755, 0.527728, 0.551758, 0.633077", \
            "0.520797, 0.527019, 0.543394, 0.568189, 0.649684", \
            "0.53697, 0.544874, 0.563922, 0.590306, 0.672532", \
            "0.554781, 0.5656, 0.586821, 0.614908, 0.698161", \
            "0.588332, 0.595994, 0.60831, 0.629051, 0.716855" \
          );
        }
      }
    }
  }
}
