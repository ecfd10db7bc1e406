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
      capacitance : 0.0243453;
      rise_capacitance : 0.0243256;
      fall_capacitance : 0.0243453;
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
            "0.0730179, 0.18476, 0.366586, 0.871018, 1.39627", \
            "0.108995, 0.220305, 0.402307, 0.906827, 1.4321", \
            "0.19424, 0.309145, 0.49073, 0.99526, 1.52055", \
            "0.36286, 0.50457, 0.68323, 1.18514, 1.70931", \
            "0.49089, 0.66384, 0.84191, 1.3411, 1.86428" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0224167, 0.163784, 0.423914, 1.14859, 1.90354", \
            "0.023368, 0.163842, 0.423946, 1.1486, 1.90355", \
            "0.036371, 0.16487, 0.423942, 1.1486, 1.90354", \
            "0.07962, 0.18274, 0.42936, 1.15001, 1.90397", \
            "0.12038, 0.21494, 0.44048, 1.15452, 1.90656" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0821534, 0.184222, 0.337494, 0.760793, 1.20123", \
            "0.116947, 0.218803, 0.372204, 0.795626, 1.23613", \
            "0.201942, 0.308141, 0.461218, 0.88469, 1.32531", \
            "0.36281, 0.49574, 0.64824, 1.06954, 1.50878", \
            "0.47613, 0.63691, 0.79224, 1.21102, 1.64968" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0255039, 0.136486, 0.340136, 0.910206, 1.50425", \
            "0.026099, 0.136553, 0.340155, 0.91022, 1.50425", \
            "0.038011, 0.138613, 0.340273, 0.91021, 1.50425", \
            "0.08288, 0.16345, 0.34987, 0.91298, 1.50533", \
            "0.12423, 0.19879, 0.36606, 0.91962, 1.50975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0654575, 0.0750328, 0.0759064, 0.0752373, 0.0738262", \
            "0.0637341, 0.0727953, 0.0744896, 0.0743498, 0.0731115", \
            "0.0647678, 0.0703789, 0.0729934, 0.0740848, 0.0734081", \
            "0.0817338, 0.0783498, 0.0806814, 0.0829931, 0.0835692", \
            "0.108839, 0.095344, 0.0967424, 0.0989461, 0.0999002" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0940696, 0.103687, 0.10467, 0.105124, 0.105254", \
            "0.092368, 0.101292, 0.102839, 0.10365, 0.103967", \
            "0.0937792, 0.0997596, 0.102311, 0.103936, 0.10461", \
            "0.111755, 0.107133, 0.10968, 0.111905, 0.112797", \
            "0.138701, 0.123485, 0.12506, 0.12727, 0.128166" \
          );
        }
      }
    }
  }
}
