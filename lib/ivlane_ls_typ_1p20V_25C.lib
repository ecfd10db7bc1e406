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
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 37.5;
  slew_lower_threshold_pct_rise : 37.5;
  slew_upper_threshold_pct_fall : 62.5;
  slew_upper_threshold_pct_rise : 62.5;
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
      capacitance : 0.0494593;
      rise_capacitance : 0.0494593;
      fall_capacitance : 0.0488969;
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
            "0.177549, 0.184467, 0.206004, 0.253207, 0.352569", \
            "0.210252, 0.217207, 0.238757, 0.285987, 0.38519", \
            "0.25347, 0.26078, 0.282585, 0.329724, 0.429007", \
            "0.3061, 0.313879, 0.335174, 0.382481, 0.481336", \
            "0.336163, 0.34426, 0.3653, 0.41156, 0.5098" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.031432, 0.034188, 0.043565, 0.066888, 0.135133", \
            "0.031026, 0.033805, 0.043313, 0.066806, 0.135021", \
            "0.030452, 0.033076, 0.042612, 0.066178, 0.134715", \
            "0.02943, 0.031879, 0.041244, 0.065334, 0.134358", \
            "0.029193, 0.031437, 0.04004, 0.0636, 0.13336" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.160757, 0.166181, 0.18399, 0.225058, 0.318497", \
            "0.189609, 0.195248, 0.2129, 0.253849, 0.347141", \
            "0.226386, 0.232164, 0.250365, 0.291323, 0.384466", \
            "0.272543, 0.279006, 0.29772, 0.338714, 0.431338", \
            "0.300278, 0.306464, 0.325203, 0.36604, 0.4589" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.025231, 0.027755, 0.036413, 0.059323, 0.130907", \
            "0.024763, 0.027286, 0.036029, 0.059089, 0.130586", \
            "0.024193, 0.026657, 0.035408, 0.058557, 0.130665", \
            "0.023254, 0.025777, 0.034566, 0.058241, 0.130004", \
            "0.022803, 0.025178, 0.033829, 0.057714, 0.12992" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.387499, 0.390835, 0.405504, 0.437997, 0.505369", \
            "0.390632, 0.394581, 0.410196, 0.442664, 0.509959", \
            "0.403196, 0.407786, 0.424763, 0.458276, 0.526459", \
            "0.409425, 0.417063, 0.439114, 0.470983, 0.53457", \
            "0.398038, 0.40795, 0.431541, 0.470742, 0.542224" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.419752, 0.422065, 0.432244, 0.448918, 0.500284", \
            "0.424349, 0.427593, 0.438506, 0.455548, 0.507087", \
            "0.435327, 0.439438, 0.45194, 0.469462, 0.521188", \
            "0.446097, 0.452754, 0.468, 0.487152, 0.539637", \
            "0.449777, 0.458131, 0.474953, 0.495554, 0.548111" \
          );
        }
      }
    }
  }
}
