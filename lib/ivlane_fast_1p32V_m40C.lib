library (ivlane_fast_1p32V_m40C) {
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
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ivlane_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ivlane_fast_1p32V_m40C;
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
    cell_leakage_power : 3052.82;
    leakage_power () {
      value : 4272.92;
      when : "!A";
    }
    leakage_power () {
      value : 1832.73;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0265517;
      rise_capacitance : 0.0265517;
      fall_capacitance : 0.0265072;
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
            "0.0347544, 0.081736, 0.156374, 0.363227, 0.578597", \
            "0.063035, 0.110916, 0.185475, 0.392385, 0.607762", \
            "0.106424, 0.159451, 0.233524, 0.439896, 0.655135", \
            "0.19014, 0.25946, 0.33456, 0.54034, 0.75502", \
            "0.25662, 0.33972, 0.42205, 0.63134, 0.84749" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0110289, 0.0694059, 0.179295, 0.485719, 0.804976", \
            "0.015583, 0.06989, 0.179368, 0.485738, 0.804984", \
            "0.024801, 0.073541, 0.180337, 0.485902, 0.804982", \
            "0.05031, 0.09426, 0.18873, 0.48912, 0.80675", \
            "0.07548, 0.12219, 0.20666, 0.49978, 0.8143" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0380789, 0.080791, 0.143491, 0.316343, 0.496205", \
            "0.065874, 0.109276, 0.171936, 0.344786, 0.524653", \
            "0.105602, 0.155174, 0.217844, 0.390197, 0.569831", \
            "0.17272, 0.23746, 0.30353, 0.47588, 0.65503", \
            "0.21637, 0.29371, 0.3683, 0.54543, 0.72678" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0110622, 0.058119, 0.144759, 0.388141, 0.641841", \
            "0.015443, 0.058815, 0.144861, 0.388175, 0.641839", \
            "0.025677, 0.064521, 0.146819, 0.388573, 0.641856", \
            "0.05196, 0.08729, 0.15882, 0.3933, 0.64488", \
            "0.07686, 0.11457, 0.17955, 0.40663, 0.6547" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.10046, 0.114494, 0.117692, 0.11856, 0.11875", \
            "0.105685, 0.11035, 0.111052, 0.113029, 0.113522", \
            "0.13715, 0.125378, 0.128474, 0.131402, 0.13233", \
            "0.278969, 0.223215, 0.220194, 0.221155, 0.222083", \
            "0.466231, 0.371621, 0.359933, 0.355864, 0.355631" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.146397, 0.159808, 0.161733, 0.162504, 0.162684", \
            "0.152021, 0.159031, 0.162775, 0.164616, 0.165149", \
            "0.188686, 0.174754, 0.178294, 0.181042, 0.181857", \
            "0.333656, 0.273639, 0.271826, 0.273399, 0.27438", \
            "0.520903, 0.421636, 0.411305, 0.408703, 0.408804" \
          );
        }
      }
    }
  }
}
