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
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 33;
  slew_lower_threshold_pct_rise : 33;
  slew_upper_threshold_pct_fall : 67;
  slew_upper_threshold_pct_rise : 67;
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
      capacitance : 0.054695;
      rise_capacitance : 0.054695;
      fall_capacitance : 0.0526549;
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
            "0.11232, 0.117067, 0.131835, 0.164665, 0.233973", \
            "0.13458, 0.139386, 0.154229, 0.187047, 0.256304", \
            "0.162106, 0.167227, 0.182309, 0.2154, 0.284712", \
            "0.193028, 0.198433, 0.213847, 0.246572, 0.315586", \
            "0.20794, 0.213522, 0.228674, 0.261073, 0.329582" \
          );
        }
        rise_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.028842, 0.031592, 0.041877, 0.067577, 0.142687", \
            "0.028529, 0.031261, 0.0415, 0.067373, 0.142566", \
            "0.028316, 0.030824, 0.040856, 0.067014, 0.142267", \
            "0.027667, 0.030052, 0.039674, 0.065617, 0.14155", \
            "0.027549, 0.029749, 0.038269, 0.062524, 0.138518" \
          );
        }
        cell_fall (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.101503, 0.105293, 0.117498, 0.145898, 0.21147", \
            "0.120535, 0.124413, 0.136611, 0.164895, 0.230397", \
            "0.141556, 0.145686, 0.158133, 0.186516, 0.252056", \
            "0.163602, 0.168014, 0.180926, 0.209373, 0.27466", \
            "0.173242, 0.177476, 0.190269, 0.218457, 0.283821" \
          );
        }
        fall_transition (table_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.022967, 0.025476, 0.034186, 0.057733, 0.137083", \
            "0.022366, 0.024809, 0.03348, 0.057455, 0.136966", \
            "0.021756, 0.024168, 0.032969, 0.057139, 0.137039", \
            "0.020738, 0.023115, 0.031912, 0.056374, 0.136201", \
            "0.020318, 0.022546, 0.030845, 0.055, 0.135179" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.446891, 0.452954, 0.474121, 0.518551, 0.61952", \
            "0.453601, 0.4606, 0.482808, 0.527396, 0.628993", \
            "0.471821, 0.479793, 0.503964, 0.549832, 0.651915", \
            "0.483023, 0.49476, 0.524252, 0.573473, 0.667486", \
            "0.483655, 0.49538, 0.523456, 0.572823, 0.67958" \
          );
        }
        fall_power (energy_iv_lsdrv_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.02, 0.09, 0.4, 1.6, 6");
          values ( \
            "0.506831, 0.511899, 0.526669, 0.550796, 0.63192", \
            "0.516155, 0.522163, 0.538223, 0.56299, 0.644468", \
            "0.532421, 0.539675, 0.55789, 0.583866, 0.665633", \
            "0.549666, 0.559715, 0.580996, 0.60884, 0.691945", \
            "0.569609, 0.579715, 0.597649, 0.624075, 0.70895" \
          );
        }
      }
    }
  }
}
