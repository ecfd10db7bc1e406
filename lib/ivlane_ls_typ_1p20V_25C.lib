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
            "0.177547, 0.184466, 0.206003, 0.253207, 0.35257", \
            "0.210251, 0.217206, 0.238756, 0.285987, 0.385192", \
            "0.253469, 0.260779, 0.282585, 0.329725, 0.429008", \
            "0.306099, 0.313878, 0.335174, 0.382481, 0.481338", \
            "0.336162, 0.34426, 0.3653, 0.41156, 0.5098" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.031432, 0.034187, 0.043563, 0.066888, 0.135132", \
            "0.031025, 0.033805, 0.043312, 0.066806, 0.13502", \
            "0.030451, 0.033075, 0.042612, 0.066177, 0.134714", \
            "0.02943, 0.031879, 0.041245, 0.065334, 0.134356", \
            "0.029194, 0.031438, 0.04004, 0.0636, 0.13336" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.160756, 0.16618, 0.18399, 0.225059, 0.318499", \
            "0.189608, 0.195247, 0.2129, 0.25385, 0.347143", \
            "0.226385, 0.232163, 0.250365, 0.291323, 0.384468", \
            "0.272542, 0.279005, 0.29772, 0.338715, 0.43134", \
            "0.300278, 0.306463, 0.325203, 0.36604, 0.4589" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.02523, 0.027754, 0.036412, 0.059323, 0.130905", \
            "0.024764, 0.027285, 0.036028, 0.059088, 0.130585", \
            "0.024192, 0.026656, 0.035408, 0.058556, 0.130665", \
            "0.023254, 0.025777, 0.034566, 0.058241, 0.130003", \
            "0.022803, 0.025178, 0.033829, 0.057713, 0.12992" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.387497, 0.390834, 0.405504, 0.437997, 0.505369", \
            "0.39063, 0.39458, 0.410196, 0.442664, 0.509959", \
            "0.403195, 0.407785, 0.424763, 0.458276, 0.526459", \
            "0.409425, 0.417061, 0.439114, 0.470983, 0.53457", \
            "0.398039, 0.407951, 0.431541, 0.470742, 0.542224" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.419752, 0.422063, 0.432242, 0.448917, 0.500272", \
            "0.424349, 0.427593, 0.438505, 0.455546, 0.507087", \
            "0.435326, 0.439438, 0.451939, 0.469461, 0.521188", \
            "0.446097, 0.452754, 0.468, 0.487151, 0.539637", \
            "0.449777, 0.458131, 0.474952, 0.495553, 0.548111" \
          );
        }
      }
    }
  }
  cell (iv_lsrcv_1) {
    area : 38.1024;
    cell_leakage_power : 395547;
    leakage_power () {
      value : 742313;
      when : "!A";
    }
    leakage_power () {
      value : 48781.1;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0321298;
      rise_capacitance : 0.0152337;
      fall_capacitance : 0.0321298;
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
            "0.0802627, 0.0919913, 0.11491, 0.153621, 0.223732", \
            "0.0908383, 0.102633, 0.125401, 0.164153, 0.234401", \
            "0.110773, 0.122312, 0.144772, 0.183472, 0.253979", \
            "0.144332, 0.157673, 0.181063, 0.21943, 0.289351", \
            "0.182652, 0.199987, 0.228276, 0.269321, 0.339156" \
          );
        }
        rise_transition (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0103278, 0.014289, 0.024696, 0.044569, 0.082773", \
            "0.010304, 0.014299, 0.024694, 0.04451, 0.082492", \
            "0.010361, 0.014388, 0.024704, 0.044473, 0.082726", \
            "0.013253, 0.016135, 0.025147, 0.044573, 0.082503", \
            "0.017655, 0.020895, 0.029254, 0.046143, 0.082831" \
          );
        }
        cell_fall (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.148014, 0.160531, 0.182307, 0.215145, 0.271562", \
            "0.159222, 0.17177, 0.193888, 0.226477, 0.282972", \
            "0.179432, 0.191741, 0.213264, 0.246005, 0.302424", \
            "0.219563, 0.231805, 0.253382, 0.285513, 0.341143", \
            "0.287948, 0.302165, 0.325758, 0.359012, 0.414983" \
          );
        }
        fall_transition (table_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.011468, 0.014695, 0.022068, 0.035328, 0.06443", \
            "0.011484, 0.014729, 0.022118, 0.035369, 0.064432", \
            "0.011371, 0.014684, 0.022127, 0.035336, 0.064271", \
            "0.011739, 0.014744, 0.022088, 0.03531, 0.064423", \
            "0.014134, 0.017081, 0.02352, 0.035831, 0.064485" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0185608, 0.0186912, 0.0187506, 0.0186954, 0.0186049", \
            "0.0185899, 0.0186501, 0.01878, 0.0187496, 0.0185311", \
            "0.0190742, 0.0190986, 0.019153, 0.019149, 0.0190802", \
            "0.0204156, 0.0204002, 0.0204154, 0.0203299, 0.0202261", \
            "0.0233012, 0.0232687, 0.023242, 0.0231646, 0.0230286" \
          );
        }
        fall_power (energy_iv_lsrcv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
          index_2 ("0.002, 0.005, 0.012, 0.025, 0.05");
          values ( \
            "0.0342831, 0.0342993, 0.0345156, 0.0347231, 0.034687", \
            "0.0338193, 0.0338527, 0.0340922, 0.0342801, 0.0342915", \
            "0.0335749, 0.0335644, 0.0337251, 0.0339426, 0.0339783", \
            "0.0334111, 0.0334291, 0.0335981, 0.0337215, 0.033711", \
            "0.0337919, 0.0338238, 0.0339206, 0.0340671, 0.0340491" \
          );
        }
      }
    }
  }
}
