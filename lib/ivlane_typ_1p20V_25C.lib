library (ivlane_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ivlane_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ivlane_typ_1p20V_25C;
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
    cell_leakage_power : 1794.48;
    leakage_power () {
      value : 2209.84;
      when : "!A";
    }
    leakage_power () {
      value : 1379.12;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0254041;
      rise_capacitance : 0.0254041;
      fall_capacitance : 0.0253933;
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
            "0.0469907, 0.117457, 0.232191, 0.550394, 0.881729", \
            "0.081152, 0.151305, 0.266148, 0.584462, 0.915823", \
            "0.142871, 0.21869, 0.332845, 0.650763, 0.98206", \
            "0.25936, 0.35689, 0.46904, 0.78495, 1.11544", \
            "0.34888, 0.46818, 0.58346, 0.89829, 1.22802" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0143414, 0.104035, 0.26985, 0.731831, 1.21315", \
            "0.016478, 0.104172, 0.269903, 0.731872, 1.21318", \
            "0.029734, 0.106548, 0.270346, 0.731856, 1.21319", \
            "0.06205, 0.12532, 0.27618, 0.73405, 1.21424", \
            "0.09289, 0.15581, 0.28928, 0.73906, 1.21735" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0540433, 0.115788, 0.2064, 0.45632, 0.716376", \
            "0.086944, 0.148618, 0.239333, 0.489307, 0.74938", \
            "0.147823, 0.216356, 0.306912, 0.55628, 0.81622", \
            "0.2534, 0.34333, 0.43496, 0.68272, 0.94189", \
            "0.32634, 0.436, 0.53456, 0.7826, 1.04109" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0160731, 0.081752, 0.202035, 0.539646, 0.891489", \
            "0.017253, 0.081985, 0.20213, 0.539671, 0.891516", \
            "0.031137, 0.086931, 0.203341, 0.539672, 0.891526", \
            "0.06504, 0.11174, 0.2143, 0.54398, 0.89397", \
            "0.09628, 0.14407, 0.23371, 0.55191, 0.89913" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0818343, 0.0938846, 0.095432, 0.0959911, 0.0961059", \
            "0.0790143, 0.0874403, 0.0903677, 0.0917787, 0.0921096", \
            "0.0867394, 0.0899736, 0.0935467, 0.0961817, 0.0969445", \
            "0.13359, 0.116708, 0.118706, 0.121678, 0.122968", \
            "0.19933, 0.162915, 0.162465, 0.164536, 0.165827" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.117764, 0.130077, 0.131461, 0.132015, 0.132132", \
            "0.115573, 0.126854, 0.129428, 0.13055, 0.130895", \
            "0.125273, 0.128193, 0.131758, 0.133951, 0.134534", \
            "0.174779, 0.15525, 0.157677, 0.160519, 0.161574", \
            "0.241106, 0.201432, 0.201478, 0.203779, 0.204922" \
          );
        }
      }
    }
  }
}
