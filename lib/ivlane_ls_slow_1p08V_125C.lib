library (ivlane_ls_slow_1p08V_125C) {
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
  slew_lower_threshold_pct_fall : 39.4;
  slew_lower_threshold_pct_rise : 39.4;
  slew_upper_threshold_pct_fall : 60.6;
  slew_upper_threshold_pct_rise : 60.6;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ivlane_ls_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ivlane_ls_slow_1p08V_125C;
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
    cell_leakage_power : 856196;
    leakage_power () {
      value : 390203;
      when : "!A";
    }
    leakage_power () {
      value : 1.32219e+06;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0461602;
      rise_capacitance : 0.0461602;
      fall_capacitance : 0.0460295;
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
            "0.293988, 0.305629, 0.341391, 0.41912, 0.581936", \
            "0.333871, 0.345501, 0.381355, 0.459146, 0.621856", \
            "0.391935, 0.403813, 0.439517, 0.517018, 0.679505", \
            "0.485304, 0.497892, 0.534452, 0.611672, 0.774602", \
            "0.544385, 0.557625, 0.592945, 0.668595, 0.830365" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.0426, 0.045873, 0.056825, 0.083923, 0.166445", \
            "0.042561, 0.045581, 0.056545, 0.083831, 0.165972", \
            "0.041847, 0.045044, 0.05614, 0.083496, 0.166354", \
            "0.040918, 0.044058, 0.054993, 0.08298, 0.16574", \
            "0.03965, 0.04252, 0.05342, 0.08182, 0.16534" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.254328, 0.263608, 0.293205, 0.361723, 0.524418", \
            "0.290667, 0.299938, 0.329291, 0.398187, 0.560616", \
            "0.342248, 0.351471, 0.380773, 0.449169, 0.611429", \
            "0.423173, 0.433449, 0.463776, 0.532042, 0.694222", \
            "0.481735, 0.492145, 0.522955, 0.591615, 0.753575" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.032258, 0.035178, 0.045135, 0.073185, 0.166586", \
            "0.031943, 0.034814, 0.044874, 0.073064, 0.16688", \
            "0.031344, 0.034236, 0.044398, 0.07278, 0.166942", \
            "0.030617, 0.033431, 0.043714, 0.072379, 0.16705", \
            "0.03002, 0.03281, 0.04308, 0.07226, 0.16608" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.328136, 0.330095, 0.340756, 0.367568, 0.427743", \
            "0.328751, 0.330816, 0.341908, 0.369359, 0.429148", \
            "0.334445, 0.336836, 0.348647, 0.375815, 0.435407", \
            "0.3462, 0.349512, 0.36231, 0.39096, 0.451007", \
            "0.338946, 0.345755, 0.363735, 0.395387, 0.450149" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.352573, 0.354469, 0.362517, 0.377035, 0.420448", \
            "0.354381, 0.356478, 0.364919, 0.379979, 0.423375", \
            "0.360138, 0.362576, 0.371571, 0.386892, 0.430607", \
            "0.370592, 0.374485, 0.385179, 0.400976, 0.44514", \
            "0.373815, 0.379351, 0.392158, 0.409442, 0.454104" \
          );
        }
      }
    }
  }
  cell (iv_lsrcv_1) {
    area : 38.1024;
    cell_leakage_power : 562222;
    leakage_power () {
      value : 991383;
      when : "!A";
    }
    leakage_power () {
      value : 133060;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0341482;
      rise_capacitance : 0.0147045;
      fall_capacitance : 0.0341482;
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
            "0.157348, 0.179284, 0.2187, 0.281722, 0.391636", \
            "0.166496, 0.188054, 0.227076, 0.290247, 0.400551", \
            "0.184879, 0.206222, 0.245167, 0.307287, 0.417471", \
            "0.223631, 0.244952, 0.283881, 0.346397, 0.456254", \
            "0.290654, 0.315465, 0.356962, 0.419849, 0.529787" \
          );
        }
        rise_transition (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.017233, 0.022152, 0.035219, 0.06011, 0.108805", \
            "0.017253, 0.022178, 0.035231, 0.060025, 0.108874", \
            "0.017215, 0.022104, 0.03524, 0.060146, 0.108718", \
            "0.017324, 0.022243, 0.035268, 0.060089, 0.10888", \
            "0.020958, 0.025618, 0.036407, 0.060275, 0.10892" \
          );
        }
        cell_fall (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.292917, 0.315985, 0.355587, 0.412313, 0.506916", \
            "0.304426, 0.327134, 0.366916, 0.424008, 0.51834", \
            "0.325685, 0.348437, 0.386937, 0.442838, 0.537428", \
            "0.366544, 0.389326, 0.428525, 0.484343, 0.577774", \
            "0.44641, 0.469308, 0.508738, 0.56548, 0.659932" \
          );
        }
        fall_transition (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.019091, 0.023713, 0.033811, 0.051357, 0.091378", \
            "0.019099, 0.023749, 0.033842, 0.051384, 0.091339", \
            "0.019136, 0.023802, 0.03386, 0.051372, 0.09124", \
            "0.019189, 0.023923, 0.033847, 0.051381, 0.091352", \
            "0.019234, 0.023878, 0.03386, 0.051401, 0.091398" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0158554, 0.0159132, 0.0159533, 0.0159485, 0.0159844", \
            "0.0157795, 0.0158215, 0.0158929, 0.0158646, 0.0158516", \
            "0.0159229, 0.0159522, 0.0159879, 0.0159192, 0.015946", \
            "0.016456, 0.0164434, 0.0164975, 0.016441, 0.0164485", \
            "0.0176881, 0.0176866, 0.0177043, 0.0176277, 0.0176382" \
          );
        }
        fall_power (energy_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0260741, 0.0260638, 0.0261935, 0.0263316, 0.0262906", \
            "0.0258229, 0.025821, 0.0259852, 0.0261426, 0.0261344", \
            "0.0256521, 0.0256741, 0.0256996, 0.0257986, 0.0258471", \
            "0.0254701, 0.0254611, 0.0255088, 0.025589, 0.0255124", \
            "0.0251684, 0.0251656, 0.0252484, 0.0253848, 0.0253547" \
          );
        }
      }
    }
  }
}
