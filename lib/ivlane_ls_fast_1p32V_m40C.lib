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
  lu_table_template (table_iv_lsrcv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
  }
  power_lut_template (energy_iv_lsrcv_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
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
            "0.11506, 0.119796, 0.134593, 0.167431, 0.236661", \
            "0.141554, 0.146398, 0.161226, 0.194042, 0.263251", \
            "0.170602, 0.175893, 0.191154, 0.224354, 0.293888", \
            "0.199037, 0.204531, 0.219509, 0.251876, 0.321132", \
            "0.212742, 0.218347, 0.233478, 0.265951, 0.334035" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.023239, 0.025505, 0.033814, 0.054064, 0.111364", \
            "0.022978, 0.025158, 0.03337, 0.05386, 0.111371", \
            "0.022912, 0.024932, 0.032885, 0.053565, 0.111164", \
            "0.022571, 0.024398, 0.031683, 0.051839, 0.110129", \
            "0.022872, 0.024683, 0.031382, 0.049493, 0.107471" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.103868, 0.107697, 0.119874, 0.148285, 0.213898", \
            "0.126343, 0.13026, 0.142513, 0.170726, 0.23616", \
            "0.147648, 0.151872, 0.164481, 0.192712, 0.258184", \
            "0.167952, 0.172408, 0.185238, 0.213629, 0.278924", \
            "0.174785, 0.17911, 0.192028, 0.220134, 0.285285" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.018507, 0.020572, 0.027485, 0.046256, 0.10672", \
            "0.017958, 0.019941, 0.026924, 0.045945, 0.10659", \
            "0.017541, 0.01951, 0.026453, 0.045558, 0.106739", \
            "0.016839, 0.01872, 0.025631, 0.045119, 0.106063", \
            "0.016776, 0.018533, 0.025034, 0.043756, 0.105396" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.447184, 0.453351, 0.474628, 0.520431, 0.620194", \
            "0.457827, 0.464991, 0.487599, 0.533784, 0.634507", \
            "0.477566, 0.486109, 0.510337, 0.557737, 0.660025", \
            "0.48183, 0.494316, 0.523406, 0.574634, 0.674348", \
            "0.49012, 0.500331, 0.522953, 0.569838, 0.679797" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.507534, 0.512755, 0.527726, 0.551756, 0.633077", \
            "0.520796, 0.527018, 0.543393, 0.568186, 0.64967", \
            "0.537011, 0.544872, 0.563921, 0.590303, 0.672532", \
            "0.554781, 0.5656, 0.586819, 0.614908, 0.698161", \
            "0.588331, 0.595994, 0.608311, 0.629051, 0.716855" \
          );
        }
      }
    }
  }
  cell (iv_lsrcv_1) {
    area : 38.1024;
    cell_leakage_power : 570695;
    leakage_power () {
      value : 1.10902e+06;
      when : "!A";
    }
    leakage_power () {
      value : 32368.9;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0313785;
      rise_capacitance : 0.015875;
      fall_capacitance : 0.0313785;
      max_transition : 0.4;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0475058, 0.0546842, 0.0689391, 0.0934511, 0.137967", \
            "0.0585672, 0.0657682, 0.0798972, 0.104417, 0.149193", \
            "0.0744235, 0.0821725, 0.0965135, 0.121138, 0.165901", \
            "0.09315, 0.102553, 0.118675, 0.143895, 0.188606", \
            "0.111216, 0.122652, 0.141889, 0.169202, 0.214062" \
          );
        }
        rise_transition (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0069435, 0.0099565, 0.0175581, 0.032144, 0.05978", \
            "0.0069822, 0.009962, 0.017551, 0.032047, 0.059778", \
            "0.008295, 0.01073, 0.017753, 0.032158, 0.059772", \
            "0.010647, 0.013222, 0.019491, 0.032753, 0.059947", \
            "0.013303, 0.016501, 0.022738, 0.034533, 0.060286" \
          );
        }
        cell_fall (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0823625, 0.0900091, 0.103701, 0.124814, 0.16248", \
            "0.0929622, 0.100514, 0.114246, 0.135394, 0.173006", \
            "0.111035, 0.118489, 0.132124, 0.153442, 0.19116", \
            "0.142679, 0.151066, 0.165466, 0.186592, 0.224341", \
            "0.181153, 0.191959, 0.20985, 0.23347, 0.272121" \
          );
        }
        fall_transition (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0076093, 0.010104, 0.015811, 0.026506, 0.049393", \
            "0.007602, 0.010112, 0.015811, 0.026523, 0.0494", \
            "0.007623, 0.010116, 0.015843, 0.026518, 0.04937", \
            "0.009232, 0.011575, 0.016648, 0.026755, 0.04943", \
            "0.012567, 0.015272, 0.020075, 0.02896, 0.050482" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.021919, 0.0220538, 0.0220909, 0.0220527, 0.0219497", \
            "0.0226002, 0.0226083, 0.0227054, 0.0226808, 0.022521", \
            "0.0241797, 0.024149, 0.0241732, 0.0241881, 0.0240647", \
            "0.0280596, 0.0279552, 0.0278921, 0.0277411, 0.0276544", \
            "0.0365272, 0.0363532, 0.0362442, 0.0361343, 0.0360198" \
          );
        }
        fall_power (energy_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.043644, 0.043727, 0.0439776, 0.0442115, 0.0441787", \
            "0.0431133, 0.0431845, 0.0434067, 0.043615, 0.0436555", \
            "0.042826, 0.042893, 0.0431475, 0.0434033, 0.0434024", \
            "0.0440114, 0.0438963, 0.0440363, 0.0442162, 0.0442942", \
            "0.049135, 0.0490065, 0.0489915, 0.0491091, 0.0491507" \
          );
        }
      }
    }
  }
}
