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
      capacitance : 0.0264497;
      rise_capacitance : 0.0264366;
      fall_capacitance : 0.0264497;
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
            "0.034512, 0.0818529, 0.15668, 0.36374, 0.579259", \
            "0.062746, 0.110669, 0.18562, 0.392845, 0.608316", \
            "0.106431, 0.159315, 0.233632, 0.44035, 0.656073", \
            "0.18998, 0.25943, 0.33481, 0.54102, 0.75653", \
            "0.25632, 0.3397, 0.42237, 0.63247, 0.84897" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0099768, 0.0696393, 0.179955, 0.487157, 0.806581", \
            "0.013604, 0.070024, 0.180178, 0.487407, 0.806609", \
            "0.024201, 0.073503, 0.181156, 0.487432, 0.807583", \
            "0.05119, 0.09482, 0.1903, 0.49116, 0.81033", \
            "0.0763, 0.12301, 0.20839, 0.50227, 0.81885" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.037893, 0.0806628, 0.143634, 0.316711, 0.496977", \
            "0.065301, 0.108886, 0.171597, 0.344845, 0.524766", \
            "0.105625, 0.155074, 0.217621, 0.390211, 0.569692", \
            "0.17257, 0.23738, 0.30368, 0.47594, 0.65563", \
            "0.21616, 0.29349, 0.36825, 0.54566, 0.72754" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0108987, 0.0582583, 0.145312, 0.389753, 0.644026", \
            "0.01423, 0.058716, 0.145239, 0.389637, 0.644783", \
            "0.025728, 0.06464, 0.147443, 0.389883, 0.645192", \
            "0.05264, 0.0884, 0.16014, 0.39504, 0.64843", \
            "0.07769, 0.1153, 0.18168, 0.40861, 0.65817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0993568, 0.111398, 0.113893, 0.112732, 0.110562", \
            "0.1044, 0.107573, 0.112111, 0.112362, 0.110535", \
            "0.135424, 0.123196, 0.124492, 0.126036, 0.125239", \
            "0.278522, 0.221584, 0.21236, 0.222577, 0.216117", \
            "0.46564, 0.371221, 0.354082, 0.346836, 0.356084" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.145744, 0.159353, 0.160914, 0.161672, 0.161868", \
            "0.151631, 0.158164, 0.162391, 0.163952, 0.164447", \
            "0.186982, 0.175113, 0.178286, 0.180715, 0.18292", \
            "0.333387, 0.274827, 0.273213, 0.274151, 0.274715", \
            "0.52032, 0.423484, 0.413499, 0.410859, 0.410241" \
          );
        }
      }
    }
  }
  cell (iv_bufsl_8) {
    area : 1139.44;
    cell_leakage_power : 1052.34;
    leakage_power () {
      value : 2306.67;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      value : 186.599;
      when : "!A&SLEEP";
    }
    leakage_power () {
      value : 1529.67;
      when : "A&!SLEEP";
    }
    leakage_power () {
      value : 186.418;
      when : "A&SLEEP";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0139208;
      rise_capacitance : 0.0139208;
      fall_capacitance : 0.01389;
      max_transition : 2.5074;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0025464;
      rise_capacitance : 0.0025329;
      fall_capacitance : 0.0025464;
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
            "0.0351056, 0.095523, 0.206301, 0.525554, 0.861255", \
            "0.057882, 0.118998, 0.229851, 0.54952, 0.884671", \
            "0.085926, 0.150877, 0.261905, 0.581561, 0.91646", \
            "0.11521, 0.19359, 0.3016, 0.6202, 0.95478", \
            "0.11273, 0.20272, 0.30908, 0.62574, 0.96126" \
          );
        }
        rise_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0104963, 0.0989498, 0.271379, 0.742218, 1.22784", \
            "0.013399, 0.098807, 0.270362, 0.742689, 1.22705", \
            "0.021955, 0.100161, 0.270992, 0.742961, 1.22679", \
            "0.04264, 0.10971, 0.27272, 0.7409, 1.22591", \
            "0.06192, 0.12347, 0.27581, 0.74469, 1.23122" \
          );
        }
        cell_fall (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0413295, 0.085473, 0.149378, 0.323175, 0.503952", \
            "0.06978, 0.114469, 0.17827, 0.352262, 0.532699", \
            "0.116188, 0.167238, 0.231484, 0.405083, 0.585302", \
            "0.22021, 0.28601, 0.35354, 0.52815, 0.70817", \
            "0.31952, 0.39711, 0.47249, 0.65274, 0.83542" \
          );
        }
        fall_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0113501, 0.0590244, 0.14536, 0.386992, 0.639266", \
            "0.014135, 0.059338, 0.145374, 0.387281, 0.639709", \
            "0.02371, 0.064634, 0.147335, 0.387669, 0.639558", \
            "0.04699, 0.08575, 0.15871, 0.39261, 0.6426", \
            "0.07166, 0.11099, 0.17947, 0.40705, 0.65365" \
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
            "0.0317163, 0.0358261, 0.0354143, 0.0320307, 0.033713", \
            "0.033283, 0.0345084, 0.0349533, 0.0318192, 0.0336599", \
            "0.0447806, 0.041056, 0.0401731, 0.0372039, 0.0396254", \
            "0.0947519, 0.0734835, 0.0709215, 0.0688936, 0.0625766", \
            "0.164447, 0.129019, 0.112539, 0.104278, 0.106171" \
          );
        }
        fall_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0507137, 0.0535103, 0.0534058, 0.0526647, 0.0525238", \
            "0.0529916, 0.0536272, 0.0535569, 0.0528458, 0.0527053", \
            "0.0656937, 0.0612121, 0.0609065, 0.0600543, 0.0597106", \
            "0.12007, 0.102795, 0.0996484, 0.096152, 0.094712", \
            "0.193248, 0.164685, 0.158625, 0.151797, 0.148098" \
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
            "1.24673, 1.43481, 1.5879, 1.93151, 2.27163", \
            "1.27516, 1.46283, 1.61587, 1.95955, 2.29962", \
            "1.38907, 1.57568, 1.72651, 2.07088, 2.41096", \
            "1.8803, 2.06813, 2.22026, 2.56053, 2.89722", \
            "2.52748, 2.71556, 2.86807, 3.21026, 3.54846" \
          );
        }
        rise_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.20082, 0.19568, 0.3345, 0.7694, 1.23847", \
            "0.1998, 0.1956, 0.33455, 0.76792, 1.23858", \
            "0.20083, 0.19567, 0.33454, 0.76987, 1.23844", \
            "0.20045, 0.196, 0.33359, 0.77033, 1.23734", \
            "0.19949, 0.19582, 0.33376, 0.77029, 1.23718" \
          );
        }
        cell_fall (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.145478, 0.205687, 0.273207, 0.443044, 0.60861", \
            "0.176899, 0.237067, 0.304707, 0.474446, 0.640026", \
            "0.235159, 0.295369, 0.363452, 0.533576, 0.698434", \
            "0.29809, 0.35901, 0.42572, 0.59461, 0.76084", \
            "0.25571, 0.31979, 0.3879, 0.55517, 0.71906" \
          );
        }
        fall_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.02771, 0.074675, 0.154146, 0.370748, 0.574285", \
            "0.027375, 0.074692, 0.154023, 0.370743, 0.574231", \
            "0.027526, 0.074782, 0.154377, 0.37093, 0.574158", \
            "0.0306, 0.07608, 0.15493, 0.371, 0.57412", \
            "0.03634, 0.07986, 0.15692, 0.37211, 0.5755" \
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
            "0.9042, 0.901454, 0.900746, 0.896301, 0.896359", \
            "0.903901, 0.901238, 0.900402, 0.895667, 0.896003", \
            "0.90365, 0.900965, 0.90015, 0.895125, 0.895447", \
            "0.903888, 0.901314, 0.900279, 0.89524, 0.894282", \
            "0.906046, 0.903658, 0.902333, 0.898548, 0.894409" \
          );
        }
        fall_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.137395, 0.130491, 0.127133, 0.122764, 0.121303", \
            "0.137019, 0.130211, 0.126823, 0.122453, 0.121001", \
            "0.137472, 0.130258, 0.126955, 0.122618, 0.121115", \
            "0.141352, 0.132777, 0.12919, 0.124761, 0.123384", \
            "0.148911, 0.137034, 0.133375, 0.129114, 0.127053" \
          );
        }
      }
    }
  }
}
