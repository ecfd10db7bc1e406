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
      fall_capacitance : 0.0460296;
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
            "0.293989, 0.30563, 0.341391, 0.41912, 0.581934", \
            "0.333872, 0.345503, 0.381356, 0.459146, 0.621854", \
            "0.391937, 0.403814, 0.439517, 0.517017, 0.679504", \
            "0.485305, 0.497893, 0.534452, 0.611672, 0.774592", \
            "0.544385, 0.557625, 0.592945, 0.668595, 0.830365" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.042601, 0.045874, 0.056826, 0.083924, 0.166446", \
            "0.042562, 0.045581, 0.056545, 0.083831, 0.165973", \
            "0.041846, 0.045044, 0.05614, 0.083496, 0.166355", \
            "0.040919, 0.044058, 0.054993, 0.08298, 0.16575", \
            "0.03965, 0.04252, 0.05342, 0.08182, 0.16533" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.254329, 0.263609, 0.293206, 0.361722, 0.524417", \
            "0.290668, 0.299939, 0.329291, 0.398186, 0.560614", \
            "0.342249, 0.351471, 0.380773, 0.449168, 0.611427", \
            "0.423174, 0.433449, 0.463776, 0.532042, 0.694212", \
            "0.481735, 0.492145, 0.522955, 0.591615, 0.753565" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.032258, 0.035178, 0.045135, 0.073185, 0.166588", \
            "0.031943, 0.034815, 0.044875, 0.073063, 0.166881", \
            "0.031344, 0.034236, 0.044397, 0.07278, 0.166943", \
            "0.030618, 0.033432, 0.043714, 0.07238, 0.16705", \
            "0.03001, 0.03281, 0.04308, 0.07226, 0.16609" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.328136, 0.330096, 0.340756, 0.367568, 0.427743", \
            "0.328752, 0.330817, 0.341908, 0.369359, 0.429148", \
            "0.334445, 0.336836, 0.348648, 0.375815, 0.435407", \
            "0.346201, 0.349513, 0.36231, 0.39096, 0.451007", \
            "0.338946, 0.345756, 0.363735, 0.395387, 0.450149" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.352573, 0.35447, 0.362517, 0.377036, 0.420449", \
            "0.354382, 0.356478, 0.36492, 0.37998, 0.423376", \
            "0.360138, 0.362575, 0.371571, 0.386893, 0.430608", \
            "0.370594, 0.374485, 0.385179, 0.400977, 0.445142", \
            "0.373818, 0.379351, 0.392159, 0.409443, 0.454105" \
          );
        }
      }
    }
  }
}
