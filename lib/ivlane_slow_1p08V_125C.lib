library (ivlane_slow_1p08V_125C) {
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
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ivlane_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ivlane_slow_1p08V_125C;
  lu_table_template (table_iv_buf_24) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
  }
  power_lut_template (energy_iv_buf_24) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
  }
  cell (iv_buf_24) {
    area : 61.6896;
    cell_leakage_power : 9962.8;
    leakage_power () {
      value : 12556.1;
      when : "!A";
    }
    leakage_power () {
      value : 7369.52;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0243333;
      rise_capacitance : 0.0243301;
      fall_capacitance : 0.0243333;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 7.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0726187, 0.184961, 0.366865, 0.871418, 1.39678", \
            "0.108674, 0.220173, 0.402235, 0.90687, 1.43224", \
            "0.194206, 0.309057, 0.490625, 0.9953, 1.52061", \
            "0.36278, 0.50494, 0.68337, 1.18539, 1.70953", \
            "0.4908, 0.66426, 0.84255, 1.34146, 1.86529" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0227942, 0.163901, 0.424172, 1.14904, 1.90462", \
            "0.022878, 0.164029, 0.42429, 1.14938, 1.90448", \
            "0.036904, 0.165073, 0.424284, 1.14948, 1.90477", \
            "0.07997, 0.18387, 0.43028, 1.15083, 1.90541", \
            "0.12197, 0.21734, 0.44239, 1.15626, 1.90832" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0816697, 0.183731, 0.337184, 0.760702, 1.20159", \
            "0.116855, 0.218617, 0.371223, 0.795504, 1.23631", \
            "0.201961, 0.308356, 0.461241, 0.8821, 1.32333", \
            "0.36276, 0.49612, 0.64915, 1.06911, 1.50534", \
            "0.47594, 0.63693, 0.79336, 1.21253, 1.64891" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0256972, 0.136576, 0.340471, 0.911085, 1.5053", \
            "0.025745, 0.136621, 0.340509, 0.911077, 1.50586", \
            "0.038406, 0.139121, 0.340731, 0.911315, 1.50589", \
            "0.0834, 0.16501, 0.35146, 0.91426, 1.50669", \
            "0.12461, 0.20116, 0.36895, 0.92128, 1.51204" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0651923, 0.0751645, 0.0759877, 0.0751638, 0.073555", \
            "0.0636143, 0.0723205, 0.0739883, 0.0736612, 0.0722251", \
            "0.0648835, 0.0703668, 0.0730552, 0.0740349, 0.073182", \
            "0.0818178, 0.0783665, 0.0815268, 0.0834029, 0.0838676", \
            "0.10905, 0.0945165, 0.097315, 0.100098, 0.100639" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0938549, 0.103223, 0.103969, 0.10425, 0.104334", \
            "0.092225, 0.100837, 0.101256, 0.102239, 0.102401", \
            "0.0939775, 0.0998601, 0.10228, 0.103161, 0.103777", \
            "0.111843, 0.107343, 0.109897, 0.111717, 0.112102", \
            "0.138901, 0.123783, 0.12543, 0.12751, 0.128066" \
          );
        }
      }
    }
  }
}
