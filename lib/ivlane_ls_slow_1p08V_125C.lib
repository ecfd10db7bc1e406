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
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 31;
  slew_lower_threshold_pct_rise : 31;
  slew_upper_threshold_pct_fall : 69;
  slew_upper_threshold_pct_rise : 69;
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
      capacitance : 0.0462102;
      rise_capacitance : 0.0462102;
      fall_capacitance : 0.0460184;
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
            "0.283909, 0.295416, 0.33116, 0.408944, 0.571688", \
            "0.305648, 0.317292, 0.353127, 0.430862, 0.593591", \
            "0.338892, 0.350496, 0.386435, 0.464107, 0.626665", \
            "0.409332, 0.42131, 0.456665, 0.534067, 0.696586", \
            "0.47445, 0.487252, 0.523462, 0.601029, 0.764169" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.081431, 0.087198, 0.108298, 0.162096, 0.332019", \
            "0.081281, 0.087139, 0.1081, 0.162093, 0.331909", \
            "0.081142, 0.086772, 0.107822, 0.161894, 0.331459", \
            "0.079402, 0.084823, 0.106195, 0.160845, 0.330597", \
            "0.078016, 0.083413, 0.10438, 0.159846, 0.33143" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.244461, 0.25356, 0.283044, 0.351848, 0.514233", \
            "0.265121, 0.274272, 0.30382, 0.372664, 0.535208", \
            "0.295087, 0.304512, 0.333733, 0.402634, 0.564994", \
            "0.357357, 0.366821, 0.396484, 0.464941, 0.62708", \
            "0.413362, 0.423279, 0.453406, 0.521784, 0.683989" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.061262, 0.066572, 0.085627, 0.140192, 0.335457", \
            "0.060952, 0.066435, 0.085385, 0.140458, 0.335273", \
            "0.060203, 0.065708, 0.085137, 0.139959, 0.335445", \
            "0.058629, 0.064016, 0.083621, 0.138999, 0.335031", \
            "0.057618, 0.062845, 0.082663, 0.138902, 0.335367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.328381, 0.330225, 0.340477, 0.367787, 0.427542", \
            "0.328064, 0.33, 0.340615, 0.367947, 0.428223", \
            "0.328998, 0.331181, 0.342398, 0.369453, 0.429303", \
            "0.336877, 0.339387, 0.351327, 0.378634, 0.438146", \
            "0.345239, 0.348357, 0.361143, 0.390022, 0.449384" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.35254, 0.354318, 0.3621, 0.376919, 0.420539", \
            "0.352718, 0.354665, 0.36271, 0.377633, 0.421054", \
            "0.354642, 0.356929, 0.365249, 0.380325, 0.424065", \
            "0.362249, 0.365046, 0.374169, 0.389752, 0.433322", \
            "0.369664, 0.373277, 0.383573, 0.399196, 0.443366" \
          );
        }
      }
    }
  }
}
