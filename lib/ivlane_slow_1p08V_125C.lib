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
  lu_table_template (table_iv_bufsl_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
  }
  power_lut_template (energy_iv_bufsl_8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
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
  cell (iv_bufsl_8) {
    area : 1139.44;
    cell_leakage_power : 3670.18;
    leakage_power () {
      value : 5200.75;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      value : 2817.05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      value : 3689.91;
      when : "A&!SLEEP";
    }
    leakage_power () {
      value : 2973;
      when : "A&SLEEP";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0128236;
      rise_capacitance : 0.0128131;
      fall_capacitance : 0.0128236;
      max_transition : 2.5074;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0023268;
      rise_capacitance : 0.00232229;
      fall_capacitance : 0.0023268;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A&!SLEEP";
      max_capacitance : 2.4;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!SLEEP";
        sdf_cond : "!SLEEP";
        cell_rise (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0734249, 0.220049, 0.50653, 1.33979, 2.216", \
            "0.105133, 0.25122, 0.537704, 1.37111, 2.24772", \
            "0.170541, 0.321768, 0.608386, 1.44171, 2.31822", \
            "0.28017, 0.45035, 0.73403, 1.56689, 2.4429", \
            "0.33873, 0.53541, 0.81312, 1.64422, 2.52011" \
          );
        }
        rise_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0234269, 0.245449, 0.679303, 1.86478, 3.08507", \
            "0.023998, 0.244485, 0.679745, 1.86541, 3.08498", \
            "0.036942, 0.245355, 0.680054, 1.86457, 3.0851", \
            "0.07082, 0.25165, 0.68123, 1.86644, 3.08559", \
            "0.10254, 0.26472, 0.68385, 1.86717, 3.08735" \
          );
        }
        cell_fall (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.09135, 0.19827, 0.355982, 0.785479, 1.23101", \
            "0.124178, 0.230528, 0.388664, 0.818265, 1.26358", \
            "0.211642, 0.322441, 0.479762, 0.90961, 1.3553", \
            "0.39489, 0.53265, 0.68948, 1.11648, 1.56206", \
            "0.54422, 0.70977, 0.87063, 1.29675, 1.74118" \
          );
        }
        fall_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0271483, 0.141317, 0.347098, 0.921483, 1.51974", \
            "0.026917, 0.141142, 0.346738, 0.921502, 1.52048", \
            "0.038142, 0.142857, 0.346669, 0.921214, 1.52035", \
            "0.07807, 0.16508, 0.35568, 0.92389, 1.5228", \
            "0.11322, 0.19577, 0.37007, 0.93097, 1.52741" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!SLEEP";
        rise_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0214529, 0.0244601, 0.0250609, 0.0252372, 0.0252195", \
            "0.0210119, 0.0233426, 0.0242556, 0.0245237, 0.0245384", \
            "0.0217129, 0.022497, 0.0239079, 0.0244568, 0.0245579", \
            "0.0272732, 0.0262965, 0.0270993, 0.028293, 0.0285453", \
            "0.0366969, 0.0321181, 0.0333788, 0.0337355, 0.0343766" \
          );
        }
        fall_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0333072, 0.0351877, 0.0350659, 0.0345785, 0.0345136", \
            "0.032253, 0.0339751, 0.0339458, 0.0334847, 0.0334336", \
            "0.0327841, 0.0337847, 0.0338425, 0.0334781, 0.0333169", \
            "0.0394156, 0.0376141, 0.0373552, 0.0370608, 0.0368896", \
            "0.0493134, 0.045017, 0.0443587, 0.0433439, 0.0428929" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "1.83793, 3.49069, 4.09579, 4.98722, 5.86161", \
            "1.85566, 3.5071, 4.11346, 5.00488, 5.87935", \
            "1.96316, 3.61262, 4.21554, 5.0994, 5.97419", \
            "2.45885, 4.10701, 4.71426, 5.60093, 6.46777", \
            "3.13101, 4.7781, 5.38603, 6.27465, 7.14517" \
          );
        }
        rise_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "1.87561, 2.03556, 1.55724, 1.956, 3.11563", \
            "1.87554, 2.03542, 1.55724, 1.95705, 3.11491", \
            "1.87571, 2.03597, 1.5568, 1.95705, 3.11565", \
            "1.87379, 2.0355, 1.55814, 1.95866, 3.11569", \
            "1.87591, 2.03547, 1.55827, 1.9587, 3.11527" \
          );
        }
        cell_fall (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.334716, 0.479807, 0.643487, 1.05678, 1.45369", \
            "0.370588, 0.516007, 0.679764, 1.0929, 1.48991", \
            "0.470304, 0.614775, 0.77891, 1.19313, 1.59016", \
            "0.71979, 0.86436, 1.02752, 1.43788, 1.8345", \
            "0.88584, 1.03202, 1.19599, 1.60862, 2.00364" \
          );
        }
        fall_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.064887, 0.175288, 0.364238, 0.866508, 1.33368", \
            "0.064261, 0.175316, 0.364219, 0.866578, 1.33426", \
            "0.064265, 0.175137, 0.364199, 0.86658, 1.33398", \
            "0.06497, 0.17567, 0.3641, 0.86692, 1.33526", \
            "0.06844, 0.17726, 0.36492, 0.86702, 1.33492" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        when : "A";
        rise_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.414119, 0.387078, 0.367299, 0.347542, 0.33978", \
            "0.414562, 0.386846, 0.367149, 0.347433, 0.339769", \
            "0.415295, 0.386796, 0.366917, 0.347344, 0.33968", \
            "0.415983, 0.386364, 0.366409, 0.347336, 0.339661", \
            "0.415914, 0.385509, 0.36617, 0.347249, 0.339703" \
          );
        }
        fall_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0818395, 0.0802707, 0.07848, 0.0766018, 0.0759585", \
            "0.0817973, 0.0802799, 0.0784701, 0.0766004, 0.0759634", \
            "0.0814092, 0.0798849, 0.0781249, 0.0762816, 0.07562", \
            "0.0816457, 0.0798378, 0.0780719, 0.0762634, 0.0756821", \
            "0.0820267, 0.0797225, 0.0780481, 0.0763823, 0.0757546" \
          );
        }
      }
    }
  }
}
