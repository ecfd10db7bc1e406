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
      capacitance : 0.0253647;
      rise_capacitance : 0.0253468;
      fall_capacitance : 0.0253647;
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
            "0.0478091, 0.120222, 0.23691, 0.560324, 0.897365", \
            "0.081911, 0.153849, 0.270656, 0.594196, 0.93128", \
            "0.144121, 0.221297, 0.337511, 0.660703, 0.99758", \
            "0.26126, 0.36005, 0.47434, 0.79585, 1.13152", \
            "0.35096, 0.47165, 0.58915, 0.90944, 1.24507" \
          );
        }
        rise_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0143905, 0.106727, 0.276433, 0.748801, 1.24173", \
            "0.016023, 0.106702, 0.276386, 0.749133, 1.24182", \
            "0.029668, 0.109196, 0.276916, 0.749397, 1.24152", \
            "0.06255, 0.1285, 0.28333, 0.752, 1.24255", \
            "0.09509, 0.1591, 0.29649, 0.75768, 1.24661" \
          );
        }
        cell_fall (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0548391, 0.118272, 0.211122, 0.467088, 0.733694", \
            "0.087745, 0.150905, 0.243414, 0.499795, 0.766177", \
            "0.149097, 0.219171, 0.311724, 0.566274, 0.83286", \
            "0.25492, 0.34641, 0.44071, 0.69366, 0.95821", \
            "0.32804, 0.43915, 0.54024, 0.79441, 1.0581" \
          );
        }
        fall_transition (table_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0165236, 0.0843928, 0.209088, 0.558643, 0.922182", \
            "0.017534, 0.084465, 0.209062, 0.558724, 0.922824", \
            "0.031653, 0.08957, 0.210388, 0.5585, 0.923162", \
            "0.06593, 0.11501, 0.22189, 0.56341, 0.92537", \
            "0.09788, 0.14783, 0.24164, 0.57137, 0.93059" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.0808276, 0.0930895, 0.094329, 0.0941812, 0.0935532", \
            "0.0786566, 0.0887417, 0.0914247, 0.0920929, 0.0916569", \
            "0.0864165, 0.0894189, 0.0928999, 0.0949001, 0.0948721", \
            "0.133548, 0.114956, 0.118625, 0.120697, 0.120897", \
            "0.198972, 0.161713, 0.158736, 0.164733, 0.166781" \
          );
        }
        fall_power (energy_iv_buf_24) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.5616, 1.5552, 4.32, 7.2");
          values ( \
            "0.117479, 0.129356, 0.130325, 0.130865, 0.130983", \
            "0.11578, 0.126094, 0.127938, 0.129434, 0.129737", \
            "0.125217, 0.128271, 0.131371, 0.133175, 0.134308", \
            "0.174578, 0.155558, 0.157901, 0.160314, 0.160955", \
            "0.240825, 0.201778, 0.201739, 0.203674, 0.204667" \
          );
        }
      }
    }
  }
  cell (iv_bufsl_8) {
    area : 1139.44;
    cell_leakage_power : 489.928;
    leakage_power () {
      value : 1037.9;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      value : 73.3177;
      when : "!A&SLEEP";
    }
    leakage_power () {
      value : 775.775;
      when : "A&!SLEEP";
    }
    leakage_power () {
      value : 72.7168;
      when : "A&SLEEP";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0133538;
      rise_capacitance : 0.0133538;
      fall_capacitance : 0.0133341;
      max_transition : 2.5074;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00242839;
      rise_capacitance : 0.00241222;
      fall_capacitance : 0.00242839;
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
            "0.048419, 0.141453, 0.318735, 0.833189, 1.37333", \
            "0.07736, 0.170215, 0.347834, 0.86217, 1.40272", \
            "0.121844, 0.219638, 0.396972, 0.91114, 1.4518", \
            "0.18389, 0.29896, 0.47288, 0.98675, 1.52755", \
            "0.2079, 0.34095, 0.51171, 1.02309, 1.56374" \
          );
        }
        rise_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0149429, 0.15458, 0.428851, 1.1711, 1.93884", \
            "0.017015, 0.154618, 0.42882, 1.17266, 1.93824", \
            "0.027697, 0.15537, 0.427767, 1.17284, 1.93829", \
            "0.0547, 0.16268, 0.42826, 1.17244, 1.93963", \
            "0.07739, 0.17691, 0.43073, 1.17658, 1.94064" \
          );
        }
        cell_fall (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0604851, 0.126394, 0.221678, 0.480429, 0.748683", \
            "0.092561, 0.158158, 0.253313, 0.512503, 0.780954", \
            "0.157854, 0.231269, 0.326732, 0.585588, 0.854", \
            "0.29039, 0.38413, 0.48087, 0.73992, 1.0082", \
            "0.40791, 0.52145, 0.62441, 0.88314, 1.15142" \
          );
        }
        fall_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0170631, 0.086513, 0.211158, 0.560541, 0.925448", \
            "0.017611, 0.086363, 0.211144, 0.560269, 0.925575", \
            "0.03017, 0.091057, 0.21207, 0.560205, 0.924652", \
            "0.05905, 0.11294, 0.22182, 0.56465, 0.92854", \
            "0.08664, 0.14056, 0.23946, 0.57179, 0.93314" \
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
            "0.026071, 0.0298285, 0.029622, 0.0309744, 0.0309227", \
            "0.0261337, 0.0282959, 0.0286486, 0.0301223, 0.0301905", \
            "0.0286881, 0.0286399, 0.029409, 0.0312258, 0.0313661", \
            "0.0449446, 0.0388009, 0.0402516, 0.040104, 0.0412163", \
            "0.0686552, 0.0547813, 0.0529368, 0.0560496, 0.0535499" \
          );
        }
        fall_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.0412523, 0.0437336, 0.0436769, 0.0430467, 0.042931", \
            "0.0407271, 0.0425118, 0.0425966, 0.0420122, 0.0419053", \
            "0.043613, 0.0438254, 0.0441166, 0.0435621, 0.0434063", \
            "0.0615741, 0.0559378, 0.0551297, 0.0541365, 0.053757", \
            "0.0867177, 0.0760988, 0.0742629, 0.071808, 0.0707303" \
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
            "2.13815, 2.38224, 2.61019, 3.1506, 3.69413", \
            "2.16239, 2.40657, 2.63439, 3.17477, 3.71841", \
            "2.27754, 2.51986, 2.74396, 3.28292, 3.82733", \
            "2.78281, 3.02662, 3.25334, 3.78836, 4.32543", \
            "3.46126, 3.70529, 3.93251, 4.47068, 5.01133" \
          );
        }
        rise_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.20223, 0.26386, 0.4993, 1.19953, 1.94988", \
            "0.2022, 0.26465, 0.49848, 1.19974, 1.94989", \
            "0.20204, 0.26435, 0.4995, 1.19991, 1.94976", \
            "0.20209, 0.26408, 0.49949, 1.19855, 1.94912", \
            "0.20103, 0.26434, 0.49854, 1.19961, 1.95127" \
          );
        }
        cell_fall (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.215996, 0.307046, 0.407461, 0.658808, 0.902367", \
            "0.250892, 0.341905, 0.442274, 0.693578, 0.93715", \
            "0.332674, 0.423803, 0.524518, 0.77689, 1.02044", \
            "0.49032, 0.58204, 0.68093, 0.9307, 1.17426", \
            "0.55648, 0.65007, 0.7511, 1.00085, 1.24078" \
          );
        }
        fall_transition (table_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.040984, 0.109786, 0.224616, 0.534697, 0.824654", \
            "0.041394, 0.109713, 0.224628, 0.534797, 0.824287", \
            "0.040614, 0.109762, 0.22452, 0.534642, 0.824473", \
            "0.04272, 0.11077, 0.22501, 0.53498, 0.82525", \
            "0.04726, 0.11294, 0.22614, 0.53544, 0.82586" \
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
            "0.775978, 0.776644, 0.776526, 0.778862, 0.778871", \
            "0.775799, 0.776394, 0.776202, 0.77861, 0.778631", \
            "0.775704, 0.776246, 0.776177, 0.77831, 0.778426", \
            "0.776011, 0.776105, 0.776116, 0.777984, 0.778124", \
            "0.776001, 0.776072, 0.776149, 0.777634, 0.77817" \
          );
        }
        fall_power (energy_iv_bufsl_8) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.5184, 1.44, 2.4");
          values ( \
            "0.106335, 0.103389, 0.100982, 0.098324, 0.0974458", \
            "0.106245, 0.103308, 0.100918, 0.0982422, 0.097358", \
            "0.105716, 0.102796, 0.10043, 0.0978107, 0.096952", \
            "0.10642, 0.10314, 0.100787, 0.0982564, 0.0973326", \
            "0.108225, 0.103827, 0.101493, 0.0989424, 0.0982487" \
          );
        }
      }
    }
  }
}
