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
            "0.115063, 0.119798, 0.134594, 0.167431, 0.236658", \
            "0.141558, 0.146402, 0.161227, 0.194041, 0.263248", \
            "0.170605, 0.175894, 0.191155, 0.224353, 0.293885", \
            "0.199039, 0.204533, 0.219509, 0.251875, 0.321128", \
            "0.212744, 0.218348, 0.233478, 0.265949, 0.334031" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.02324, 0.025506, 0.033816, 0.054067, 0.111367", \
            "0.022979, 0.025159, 0.033371, 0.053862, 0.111374", \
            "0.022914, 0.024933, 0.032886, 0.053565, 0.111167", \
            "0.022571, 0.024398, 0.031683, 0.05184, 0.110136", \
            "0.022872, 0.024682, 0.031381, 0.049494, 0.107473" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.103871, 0.107701, 0.119875, 0.148284, 0.213895", \
            "0.126347, 0.130262, 0.142513, 0.170725, 0.236156", \
            "0.14765, 0.151874, 0.164482, 0.192711, 0.25818", \
            "0.167954, 0.172409, 0.185238, 0.213628, 0.27892", \
            "0.174787, 0.179111, 0.192028, 0.220132, 0.285281" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.018507, 0.020574, 0.027487, 0.046257, 0.106723", \
            "0.017959, 0.019942, 0.026926, 0.045947, 0.106594", \
            "0.017542, 0.019512, 0.026455, 0.04556, 0.106743", \
            "0.01684, 0.018719, 0.025632, 0.04512, 0.106066", \
            "0.016776, 0.018533, 0.025034, 0.043757, 0.1054" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.447187, 0.453351, 0.474628, 0.520431, 0.620194", \
            "0.457829, 0.464993, 0.487599, 0.533784, 0.634507", \
            "0.477566, 0.486109, 0.510337, 0.557737, 0.660025", \
            "0.481828, 0.494313, 0.523406, 0.574634, 0.674348", \
            "0.490117, 0.500329, 0.52294, 0.569864, 0.679797" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.507535, 0.512747, 0.527729, 0.551761, 0.633077", \
            "0.520799, 0.527019, 0.543395, 0.568192, 0.649684", \
            "0.536955, 0.544975, 0.563922, 0.590308, 0.672545", \
            "0.554781, 0.5656, 0.586821, 0.614908, 0.698161", \
            "0.588333, 0.595994, 0.60831, 0.629051, 0.716855" \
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
