library (ivlane_ls_typ_1p20V_25C) {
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
  slew_lower_threshold_pct_fall : 33;
  slew_lower_threshold_pct_rise : 33;
  slew_upper_threshold_pct_fall : 66;
  slew_upper_threshold_pct_rise : 66;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ivlane_ls_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ivlane_ls_typ_1p20V_25C;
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
    cell_leakage_power : 1.88408e+06;
    leakage_power () {
      value : 766586;
      when : "!A";
    }
    leakage_power () {
      value : 3.00157e+06;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0494304;
      rise_capacitance : 0.0494304;
      fall_capacitance : 0.0488913;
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
            "0.172946, 0.179821, 0.201281, 0.248572, 0.34791", \
            "0.19767, 0.20462, 0.226155, 0.273431, 0.372721", \
            "0.233177, 0.240266, 0.261828, 0.308931, 0.408094", \
            "0.28718, 0.294854, 0.317089, 0.36413, 0.463429", \
            "0.319651, 0.327653, 0.348875, 0.395344, 0.494163" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.042561, 0.046308, 0.059561, 0.09232, 0.187152", \
            "0.042294, 0.045999, 0.059184, 0.092098, 0.187386", \
            "0.041534, 0.045242, 0.058402, 0.091415, 0.187173", \
            "0.04035, 0.043779, 0.056856, 0.090335, 0.186689", \
            "0.038844, 0.04213, 0.054921, 0.088647, 0.185324" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.156595, 0.162115, 0.179792, 0.220919, 0.31424", \
            "0.178535, 0.184142, 0.201889, 0.242871, 0.336172", \
            "0.209499, 0.215207, 0.232998, 0.273851, 0.367059", \
            "0.254865, 0.261128, 0.279599, 0.320427, 0.413404", \
            "0.285578, 0.292116, 0.310885, 0.351897, 0.444835" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.034413, 0.037889, 0.049698, 0.08134, 0.185005", \
            "0.033944, 0.037381, 0.049245, 0.081163, 0.184876", \
            "0.033002, 0.036391, 0.048422, 0.080612, 0.184652", \
            "0.031967, 0.035303, 0.047398, 0.079928, 0.184686", \
            "0.030942, 0.034268, 0.046297, 0.07967, 0.183517" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.387561, 0.390843, 0.405393, 0.43755, 0.505075", \
            "0.388521, 0.392077, 0.407655, 0.439871, 0.507517", \
            "0.397012, 0.401183, 0.417063, 0.449771, 0.516931", \
            "0.411739, 0.417251, 0.434864, 0.468796, 0.535236", \
            "0.403873, 0.412789, 0.436459, 0.474843, 0.534101" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.419488, 0.42204, 0.43179, 0.448437, 0.499755", \
            "0.422152, 0.425272, 0.435793, 0.452616, 0.504116", \
            "0.430217, 0.434048, 0.445366, 0.462431, 0.514239", \
            "0.443081, 0.448469, 0.46203, 0.480671, 0.532731", \
            "0.448129, 0.45548, 0.471354, 0.490911, 0.543907" \
          );
        }
      }
    }
  }
}
