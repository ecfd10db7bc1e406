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
    cell_leakage_power : 1794.49;
    leakage_power () {
      value : 2209.85;
      when : "!A";
    }
    leakage_power () {
      value : 1379.14;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0254457;
      rise_capacitance : 0.0254064;
      fall_capacitance : 0.0254457;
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
            "0.0481429, 0.120047, 0.23661, 0.559924, 0.896574", \
            "0.082233, 0.153788, 0.270512, 0.59391, 0.93059", \
            "0.144187, 0.221392, 0.337443, 0.660483, 0.9971", \
            "0.26124, 0.35994, 0.47401, 0.79509, 1.13091", \
            "0.3512, 0.47162, 0.5887, 0.90863, 1.2437" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0144553, 0.106375, 0.27588, 0.748124, 1.2401", \
            "0.016596, 0.106427, 0.275916, 0.748132, 1.24011", \
            "0.029677, 0.108959, 0.276373, 0.748115, 1.2401", \
            "0.06228, 0.12747, 0.28203, 0.75024, 1.24116", \
            "0.0932, 0.15759, 0.29484, 0.75508, 1.24414" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0551573, 0.118491, 0.211286, 0.467168, 0.733417", \
            "0.08798, 0.15123, 0.244111, 0.500051, 0.766317", \
            "0.149036, 0.219052, 0.311815, 0.567175, 0.83332", \
            "0.25496, 0.34632, 0.44012, 0.69389, 0.95929", \
            "0.3282, 0.43926, 0.53983, 0.79373, 1.05842" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0167139, 0.084225, 0.208423, 0.557001, 0.920319", \
            "0.017963, 0.084371, 0.208469, 0.556991, 0.920328", \
            "0.031527, 0.089404, 0.209667, 0.557019, 0.920317", \
            "0.06525, 0.11372, 0.22036, 0.56117, 0.92269", \
            "0.09653, 0.14575, 0.23926, 0.56865, 0.92758" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.081642, 0.093305, 0.094712, 0.0952111, 0.0953019", \
            "0.0788846, 0.0873611, 0.0900797, 0.0913587, 0.0916416", \
            "0.086658, 0.0898872, 0.0933067, 0.0957257, 0.0964045", \
            "0.13348, 0.116534, 0.118454, 0.121234, 0.122404", \
            "0.199045, 0.16253, 0.161949, 0.163816, 0.164975" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.117726, 0.129831, 0.131178, 0.131704, 0.131824", \
            "0.115591, 0.126696, 0.129172, 0.130262, 0.130571", \
            "0.125275, 0.128125, 0.131593, 0.133696, 0.134255", \
            "0.174595, 0.155092, 0.157449, 0.160172, 0.161171", \
            "0.240731, 0.201077, 0.200987, 0.203091, 0.204161" \
          );
        }
      }
    }
  }
}
