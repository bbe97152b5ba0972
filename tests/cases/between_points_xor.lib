/* kawa_xor2tg_1 as make liberty wrote it at the typical corner at commit 1a6aa96, on the kit load index, for tests/test_between_points.py */
library (kawa_carry_typ_1p20V_25C) {
  comment : "kawa-carry cells, characterised in ngspice on the extracted netlists";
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
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (kawa_carry_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : kawa_carry_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (kawa_xor2tg_1) {
    area : 12.7008;
    cell_leakage_power : 153.006;
    leakage_power () {
      value : 80.4922;
      when : "!A&!B";
    }
    leakage_power () {
      value : 110.575;
      when : "!A&B";
    }
    leakage_power () {
      value : 189.964;
      when : "A&!B";
    }
    leakage_power () {
      value : 230.993;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.0209;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294623, 0.0879986, 0.130615, 0.201873, 0.321722, 0.522584, 0.857362", \
            "0.0667196, 0.127889, 0.170597, 0.241871, 0.361729, 0.561971, 0.896821", \
            "0.0953583, 0.167182, 0.209881, 0.281091, 0.400798, 0.601079, 0.93598", \
            "0.139087, 0.244163, 0.28902, 0.359951, 0.47969, 0.679897, 1.01397", \
            "0.203324, 0.366541, 0.434144, 0.518535, 0.637578, 0.836807, 1.17081", \
            "0.293972, 0.54941, 0.654608, 0.785291, 0.947126, 1.15283, 1.48546", \
            "0.416816, 0.8147, 0.979902, 1.18472, 1.43743, 1.74465, 2.11817" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224907, 0.110642, 0.173995, 0.278992, 0.455041, 0.746637, 1.23451", \
            "0.0283486, 0.11056, 0.173922, 0.278663, 0.4545, 0.748154, 1.23428", \
            "0.0442234, 0.114693, 0.174504, 0.279186, 0.45501, 0.748148, 1.23457", \
            "0.0788341, 0.140346, 0.189319, 0.282945, 0.454292, 0.746678, 1.23638", \
            "0.181264, 0.221698, 0.254819, 0.325548, 0.471539, 0.748944, 1.23615", \
            "0.431589, 0.389999, 0.426893, 0.481937, 0.578762, 0.802387, 1.244", \
            "0.975903, 0.810279, 0.787188, 0.829627, 0.919692, 1.05915, 1.39693" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328613, 0.0619174, 0.0826062, 0.118478, 0.180104, 0.284079, 0.458171", \
            "0.056223, 0.087311, 0.106139, 0.139578, 0.198933, 0.301114, 0.473953", \
            "0.0683898, 0.104234, 0.12367, 0.157017, 0.215128, 0.315635, 0.48682", \
            "0.0817093, 0.124487, 0.143576, 0.176149, 0.23638, 0.338416, 0.50871", \
            "0.0940768, 0.148415, 0.168685, 0.198493, 0.252106, 0.354869, 0.535805", \
            "0.104211, 0.172819, 0.197069, 0.228513, 0.275824, 0.363332, 0.533514", \
            "0.108016, 0.190722, 0.221363, 0.259508, 0.30974, 0.385609, 0.528519" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487845, 0.0866609, 0.121437, 0.187499, 0.302392, 0.495744, 0.817889", \
            "0.112958, 0.129325, 0.148025, 0.194325, 0.303279, 0.496126, 0.818447", \
            "0.169866, 0.180586, 0.196038, 0.227496, 0.311463, 0.497578, 0.817869", \
            "0.271764, 0.277251, 0.286238, 0.311132, 0.365958, 0.51406, 0.826004", \
            "0.457551, 0.463405, 0.465076, 0.477218, 0.51614, 0.605735, 0.858509", \
            "0.803859, 0.817963, 0.816109, 0.816621, 0.832547, 0.889922, 1.03305", \
            "1.46367, 1.49486, 1.49502, 1.49115, 1.49, 1.51111, 1.59297" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239324, 0.0696391, 0.100384, 0.150385, 0.233451, 0.371507, 0.601264", \
            "0.0485235, 0.101478, 0.132632, 0.183063, 0.266408, 0.404506, 0.634366", \
            "0.061298, 0.131978, 0.163931, 0.214735, 0.298599, 0.437159, 0.667127", \
            "0.0757951, 0.176462, 0.220693, 0.27743, 0.36185, 0.501498, 0.732439", \
            "0.0879706, 0.23198, 0.296417, 0.378738, 0.484606, 0.627532, 0.860566", \
            "0.0887215, 0.29195, 0.385733, 0.50641, 0.6616, 0.858707, 1.11085", \
            "0.0587087, 0.340074, 0.474026, 0.649513, 0.876874, 1.16724, 1.5343" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172473, 0.100344, 0.157358, 0.251144, 0.407199, 0.66886, 1.10413", \
            "0.0343786, 0.10403, 0.158238, 0.251276, 0.407498, 0.667756, 1.1039", \
            "0.0502006, 0.119043, 0.167595, 0.254934, 0.408035, 0.668901, 1.1038", \
            "0.0755372, 0.163104, 0.203613, 0.279602, 0.419494, 0.669973, 1.10467", \
            "0.114479, 0.242036, 0.293342, 0.360858, 0.479405, 0.70456, 1.11229", \
            "0.172699, 0.364484, 0.439225, 0.533221, 0.656512, 0.842308, 1.20009", \
            "0.260724, 0.54737, 0.662143, 0.801876, 0.977953, 1.20316, 1.50885" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04942, 0.14269, 0.206712, 0.3125, 0.489527, 0.784393, 1.27604", \
            "0.0811353, 0.175069, 0.239464, 0.345493, 0.522779, 0.817937, 1.30969", \
            "0.104776, 0.204757, 0.269282, 0.375451, 0.552859, 0.848078, 1.33975", \
            "0.140359, 0.26273, 0.328073, 0.434494, 0.61228, 0.907522, 1.39977", \
            "0.192425, 0.358737, 0.438993, 0.552592, 0.73095, 1.0268, 1.51909", \
            "0.27, 0.50561, 0.614091, 0.760537, 0.965042, 1.26519, 1.75874", \
            "0.391853, 0.728233, 0.880106, 1.08153, 1.35187, 1.71899, 2.23598" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257308, 0.148498, 0.233939, 0.375534, 0.612319, 1.0064, 1.66252", \
            "0.0281487, 0.148532, 0.233891, 0.375428, 0.612212, 1.00647, 1.66376", \
            "0.0360237, 0.149218, 0.234101, 0.37502, 0.612187, 1.00586, 1.66325", \
            "0.050167, 0.162035, 0.239892, 0.376059, 0.612224, 1.00635, 1.66436", \
            "0.0746836, 0.205516, 0.275865, 0.397361, 0.617981, 1.00589, 1.66381", \
            "0.116122, 0.282988, 0.364825, 0.48384, 0.677152, 1.03096, 1.66608", \
            "0.188218, 0.405291, 0.508612, 0.6526, 0.861592, 1.17657, 1.744" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294623, 0.0879986, 0.130615, 0.201873, 0.321722, 0.522584, 0.857362", \
            "0.0667196, 0.127889, 0.170597, 0.241871, 0.361729, 0.561971, 0.896821", \
            "0.0953583, 0.167182, 0.209881, 0.281091, 0.400798, 0.601079, 0.93598", \
            "0.139087, 0.244163, 0.28902, 0.359951, 0.47969, 0.679897, 1.01397", \
            "0.203324, 0.366541, 0.434144, 0.518535, 0.637578, 0.836807, 1.17081", \
            "0.293972, 0.54941, 0.654608, 0.785291, 0.947126, 1.15283, 1.48546", \
            "0.416816, 0.8147, 0.979902, 1.18472, 1.43743, 1.74465, 2.11817" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224907, 0.110642, 0.173995, 0.278992, 0.455041, 0.746637, 1.23451", \
            "0.0343786, 0.11056, 0.173922, 0.278663, 0.4545, 0.748154, 1.23428", \
            "0.0502006, 0.119043, 0.174504, 0.279186, 0.45501, 0.748148, 1.23457", \
            "0.0788341, 0.163104, 0.203613, 0.282945, 0.454292, 0.746678, 1.23638", \
            "0.181264, 0.242036, 0.293342, 0.360858, 0.479405, 0.748944, 1.23615", \
            "0.431589, 0.389999, 0.439225, 0.533221, 0.656512, 0.842308, 1.244", \
            "0.975903, 0.810279, 0.787188, 0.829627, 0.977953, 1.20316, 1.50885" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04942, 0.14269, 0.206712, 0.3125, 0.489527, 0.784393, 1.27604", \
            "0.0811353, 0.175069, 0.239464, 0.345493, 0.522779, 0.817937, 1.30969", \
            "0.104776, 0.204757, 0.269282, 0.375451, 0.552859, 0.848078, 1.33975", \
            "0.140359, 0.26273, 0.328073, 0.434494, 0.61228, 0.907522, 1.39977", \
            "0.192425, 0.358737, 0.438993, 0.552592, 0.73095, 1.0268, 1.51909", \
            "0.27, 0.50561, 0.614091, 0.760537, 0.965042, 1.26519, 1.75874", \
            "0.391853, 0.728233, 0.880106, 1.08153, 1.35187, 1.71899, 2.23598" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487845, 0.148498, 0.233939, 0.375534, 0.612319, 1.0064, 1.66252", \
            "0.112958, 0.148532, 0.233891, 0.375428, 0.612212, 1.00647, 1.66376", \
            "0.169866, 0.180586, 0.234101, 0.37502, 0.612187, 1.00586, 1.66325", \
            "0.271764, 0.277251, 0.286238, 0.376059, 0.612224, 1.00635, 1.66436", \
            "0.457551, 0.463405, 0.465076, 0.477218, 0.617981, 1.00589, 1.66381", \
            "0.803859, 0.817963, 0.816109, 0.816621, 0.832547, 1.03096, 1.66608", \
            "1.46367, 1.49486, 1.49502, 1.49115, 1.49, 1.51111, 1.744" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00990563, 0.0466877, 0.0750028, 0.123049, 0.204627, 0.341612, 0.570924", \
            "0.020366, 0.0729197, 0.0957717, 0.137317, 0.212517, 0.344147, 0.569063", \
            "0.0242502, 0.0954034, 0.124786, 0.163043, 0.231409, 0.355778, 0.574249", \
            "0.0277099, 0.123364, 0.165279, 0.2185, 0.285733, 0.396419, 0.599979", \
            "0.0302329, 0.154197, 0.21305, 0.289451, 0.388363, 0.51124, 0.6898", \
            "0.0317786, 0.180998, 0.262055, 0.370023, 0.511662, 0.692282, 0.920162", \
            "0.0326357, 0.199669, 0.300687, 0.446018, 0.645594, 0.9057, 1.23821" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268358, 0.0976578, 0.155384, 0.249962, 0.406814, 0.667665, 1.10408", \
            "0.104015, 0.148632, 0.187736, 0.262831, 0.407217, 0.668406, 1.10237", \
            "0.18007, 0.21973, 0.252719, 0.315436, 0.435986, 0.67282, 1.10425", \
            "0.334123, 0.376749, 0.4004, 0.451213, 0.550571, 0.741359, 1.1217", \
            "0.645011, 0.685475, 0.716357, 0.756074, 0.832183, 0.987951, 1.29178", \
            "1.26701, 1.29726, 1.32882, 1.3824, 1.45759, 1.57143, 1.81676", \
            "2.51131, 2.53566, 2.55705, 2.6042, 2.69553, 2.8325, 3.01287" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013137, 0.0460333, 0.06833, 0.105549, 0.16823, 0.272897, 0.447464", \
            "0.0243929, 0.0752532, 0.0955621, 0.130075, 0.190247, 0.292946, 0.466135", \
            "0.0280431, 0.0990612, 0.126556, 0.160691, 0.217649, 0.31722, 0.487825", \
            "0.031, 0.128752, 0.169366, 0.21989, 0.281013, 0.374123, 0.538029", \
            "0.0326401, 0.161109, 0.219807, 0.294582, 0.389118, 0.503014, 0.656488", \
            "0.0334288, 0.189811, 0.272021, 0.379744, 0.519614, 0.693896, 0.908229", \
            "0.0335684, 0.208233, 0.313457, 0.462224, 0.661553, 0.919098, 1.24231" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261993, 0.0765134, 0.117671, 0.186498, 0.302531, 0.495845, 0.818201", \
            "0.0975846, 0.118716, 0.142664, 0.196619, 0.304161, 0.496093, 0.818144", \
            "0.172219, 0.187082, 0.202266, 0.238506, 0.324617, 0.500196, 0.81864", \
            "0.32633, 0.336897, 0.345486, 0.36533, 0.418728, 0.550739, 0.831903", \
            "0.637361, 0.634451, 0.645726, 0.662179, 0.687045, 0.764014, 0.959134", \
            "1.25938, 1.24364, 1.24405, 1.25871, 1.2888, 1.32443, 1.43034", \
            "2.50368, 2.48466, 2.47373, 2.46491, 2.48071, 2.53047, 2.59867" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263381, 0.0903668, 0.134043, 0.206218, 0.326914, 0.527603, 0.862509", \
            "0.0525996, 0.123548, 0.167477, 0.239831, 0.360419, 0.561806, 0.896799", \
            "0.0674859, 0.156849, 0.200794, 0.273108, 0.393764, 0.594873, 0.930148", \
            "0.0866159, 0.215851, 0.267861, 0.340493, 0.461209, 0.662266, 0.996994", \
            "0.109214, 0.296759, 0.373837, 0.470738, 0.596731, 0.797691, 1.13292", \
            "0.13305, 0.400479, 0.514369, 0.659188, 0.841512, 1.06912, 1.40378", \
            "0.151388, 0.525402, 0.690018, 0.903465, 1.17647, 1.51696, 1.9396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193602, 0.110581, 0.174036, 0.278685, 0.454723, 0.74816, 1.23672", \
            "0.035567, 0.110985, 0.173796, 0.278623, 0.454899, 0.747507, 1.23439", \
            "0.0514417, 0.119956, 0.176287, 0.279054, 0.455032, 0.747978, 1.23665", \
            "0.0762564, 0.155475, 0.200742, 0.289094, 0.455422, 0.748132, 1.23652", \
            "0.114927, 0.230939, 0.27808, 0.347277, 0.486126, 0.753354, 1.23425", \
            "0.176504, 0.347698, 0.417118, 0.505218, 0.622421, 0.8373, 1.26267", \
            "0.276866, 0.525574, 0.630125, 0.761617, 0.926976, 1.13875, 1.46898" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0340438, 0.127526, 0.191611, 0.297443, 0.474515, 0.769527, 1.26094", \
            "0.0611305, 0.157446, 0.221737, 0.327701, 0.50495, 0.80016, 1.29188", \
            "0.0788239, 0.18824, 0.252338, 0.35837, 0.535603, 0.830819, 1.32239", \
            "0.10359, 0.249697, 0.314835, 0.420518, 0.597488, 0.892443, 1.38443", \
            "0.137569, 0.342953, 0.431439, 0.546832, 0.72296, 1.01701, 1.50876", \
            "0.184318, 0.470029, 0.596555, 0.760264, 0.973302, 1.26933, 1.75865", \
            "0.249327, 0.64097, 0.818582, 1.05271, 1.35831, 1.75095, 2.26453" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255533, 0.148567, 0.234082, 0.375422, 0.61228, 1.00669, 1.66456", \
            "0.0385023, 0.148611, 0.233936, 0.375325, 0.612084, 1.00614, 1.66285", \
            "0.0538541, 0.152117, 0.234033, 0.375349, 0.61191, 1.00696, 1.66327", \
            "0.0783063, 0.178004, 0.247272, 0.377538, 0.612267, 1.00592, 1.6642", \
            "0.116615, 0.249257, 0.308159, 0.415231, 0.622776, 1.00611, 1.66461", \
            "0.177334, 0.365456, 0.445551, 0.552826, 0.719207, 1.04808, 1.66504", \
            "0.27817, 0.543193, 0.659144, 0.808407, 1.00425, 1.27703, 1.79015" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263381, 0.0903668, 0.134043, 0.206218, 0.326914, 0.527603, 0.862509", \
            "0.0525996, 0.123548, 0.167477, 0.239831, 0.360419, 0.561806, 0.896799", \
            "0.0674859, 0.156849, 0.200794, 0.273108, 0.393764, 0.594873, 0.930148", \
            "0.0866159, 0.215851, 0.267861, 0.340493, 0.461209, 0.662266, 0.996994", \
            "0.109214, 0.296759, 0.373837, 0.470738, 0.596731, 0.797691, 1.13292", \
            "0.13305, 0.400479, 0.514369, 0.659188, 0.841512, 1.06912, 1.40378", \
            "0.151388, 0.525402, 0.690018, 0.903465, 1.17647, 1.51696, 1.9396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268358, 0.110581, 0.174036, 0.278685, 0.454723, 0.74816, 1.23672", \
            "0.104015, 0.148632, 0.187736, 0.278623, 0.454899, 0.747507, 1.23439", \
            "0.18007, 0.21973, 0.252719, 0.315436, 0.455032, 0.747978, 1.23665", \
            "0.334123, 0.376749, 0.4004, 0.451213, 0.550571, 0.748132, 1.23652", \
            "0.645011, 0.685475, 0.716357, 0.756074, 0.832183, 0.987951, 1.29178", \
            "1.26701, 1.29726, 1.32882, 1.3824, 1.45759, 1.57143, 1.81676", \
            "2.51131, 2.53566, 2.55705, 2.6042, 2.69553, 2.8325, 3.01287" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0340438, 0.127526, 0.191611, 0.297443, 0.474515, 0.769527, 1.26094", \
            "0.0611305, 0.157446, 0.221737, 0.327701, 0.50495, 0.80016, 1.29188", \
            "0.0788239, 0.18824, 0.252338, 0.35837, 0.535603, 0.830819, 1.32239", \
            "0.10359, 0.249697, 0.314835, 0.420518, 0.597488, 0.892443, 1.38443", \
            "0.137569, 0.342953, 0.431439, 0.546832, 0.72296, 1.01701, 1.50876", \
            "0.184318, 0.470029, 0.596555, 0.760264, 0.973302, 1.26933, 1.75865", \
            "0.249327, 0.64097, 0.818582, 1.05271, 1.35831, 1.75095, 2.26453" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261993, 0.148567, 0.234082, 0.375422, 0.61228, 1.00669, 1.66456", \
            "0.0975846, 0.148611, 0.233936, 0.375325, 0.612084, 1.00614, 1.66285", \
            "0.172219, 0.187082, 0.234033, 0.375349, 0.61191, 1.00696, 1.66327", \
            "0.32633, 0.336897, 0.345486, 0.377538, 0.612267, 1.00592, 1.6642", \
            "0.637361, 0.634451, 0.645726, 0.662179, 0.687045, 1.00611, 1.66461", \
            "1.25938, 1.24364, 1.24405, 1.25871, 1.2888, 1.32443, 1.66504", \
            "2.50368, 2.48466, 2.47373, 2.46491, 2.48071, 2.53047, 2.59867" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00254668, -0.00253617, -0.00253401, -0.00253253, -0.00253137, -0.00253083, -0.00253042", \
            "-0.00270638, -0.00270704, -0.00270661, -0.00270614, -0.00270528, -0.00270491, -0.00270425", \
            "-0.00257922, -0.00258056, -0.00258039, -0.00258006, -0.00257923, -0.00257849, -0.00257693", \
            "-0.00216722, -0.00216763, -0.00216851, -0.00216865, -0.00216803, -0.00216709, -0.00216625", \
            "-0.00112445, -0.0011244, -0.00112307, -0.00112321, -0.00112352, -0.00112265, -0.00112172", \
            "0.00127411, 0.00127899, 0.00127879, 0.00127913, 0.00128043, 0.00127966, 0.00128151", \
            "0.0064801, 0.00648923, 0.0064902, 0.00649163, 0.00649246, 0.00649197, 0.006493" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103805, 0.010449, 0.0104567, 0.0104622, 0.0104647, 0.0104655, 0.0104674", \
            "0.0101326, 0.0102614, 0.0102928, 0.0103189, 0.0103377, 0.0103505, 0.0103599", \
            "0.0102489, 0.0103614, 0.0103973, 0.0104337, 0.0104634, 0.0104847, 0.0104997", \
            "0.010659, 0.0107498, 0.0107839, 0.0108222, 0.0108624, 0.0108956, 0.0109202", \
            "0.0117116, 0.0117836, 0.0118085, 0.0118432, 0.0118839, 0.0119255, 0.0119623", \
            "0.0141245, 0.0141851, 0.0142026, 0.0142278, 0.0142621, 0.0143041, 0.0143465", \
            "0.0193437, 0.0193954, 0.0194133, 0.0194323, 0.0194584, 0.0194929, 0.0195361" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00497255, 0.0104809, 0.0133942, 0.0182172, 0.0262895, 0.0397447, 0.062184", \
            "0.00488227, 0.0109701, 0.0138799, 0.0186444, 0.0266383, 0.0400254, 0.0624189", \
            "0.00496834, 0.0115514, 0.0146608, 0.0194803, 0.0273722, 0.0405858, 0.0628287", \
            "0.00527702, 0.012272, 0.0157897, 0.0211076, 0.0292869, 0.04237, 0.0641904", \
            "0.0061322, 0.0132789, 0.0171486, 0.0231604, 0.0323815, 0.0463324, 0.0682136", \
            "0.00827066, 0.0151197, 0.0191529, 0.0256725, 0.0360057, 0.0518915, 0.0758881", \
            "0.0131781, 0.0191866, 0.0230574, 0.0296793, 0.0406867, 0.0582786, 0.085585" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000128507, -0.000105639, -0.000103042, -0.000101263, -9.99233e-05, -9.91405e-05, -9.8631e-05", \
            "-0.000274356, -0.000266483, -0.000264387, -0.000262694, -0.000260551, -0.000259539, -0.000258855", \
            "-0.000133713, -0.000129808, -0.000129338, -0.000127571, -0.000126845, -0.000125978, -0.00012535", \
            "0.000291135, 0.000293275, 0.000293245, 0.00029406, 0.000294349, 0.000294648, 0.000295123", \
            "0.00133286, 0.00132862, 0.0013285, 0.00132874, 0.00132868, 0.00132859, 0.00132808", \
            "0.00366971, 0.00362425, 0.00362335, 0.0036235, 0.00362334, 0.00362295, 0.00362289", \
            "0.00868937, 0.00847285, 0.0084604, 0.00845575, 0.00845429, 0.00845376, 0.00845449" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00121293, 0.00397237, 0.00543012, 0.00784231, 0.0118791, 0.0186069, 0.0298268", \
            "0.00108794, 0.00413152, 0.00558666, 0.00796914, 0.0119665, 0.0186603, 0.0298573", \
            "0.00119456, 0.00448542, 0.00604019, 0.00845013, 0.0123965, 0.0190037, 0.0301259", \
            "0.0015549, 0.00505216, 0.00681061, 0.00946949, 0.0135595, 0.0201015, 0.0310121", \
            "0.00250388, 0.00607725, 0.00801275, 0.0110186, 0.015629, 0.0226049, 0.0335459", \
            "0.00477239, 0.00819934, 0.0102159, 0.0134758, 0.0186431, 0.0265856, 0.0385848", \
            "0.0098291, 0.0128379, 0.0147738, 0.0180855, 0.0235896, 0.0323853, 0.046039" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00512602, 0.00517169, 0.0051768, 0.00518048, 0.00518241, 0.0051832, 0.00518438", \
            "0.0049291, 0.00499748, 0.00501421, 0.00502812, 0.00503857, 0.00504549, 0.00505053", \
            "0.00505761, 0.00511577, 0.00513397, 0.00515305, 0.00516828, 0.00517938, 0.0051872", \
            "0.00547505, 0.00552153, 0.00553859, 0.00555813, 0.00557839, 0.00559513, 0.00560766", \
            "0.00652223, 0.0065561, 0.00656849, 0.00658597, 0.00660629, 0.00662704, 0.00664518", \
            "0.00889709, 0.0089047, 0.00891296, 0.00892563, 0.00894274, 0.00896354, 0.00898471", \
            "0.0140166, 0.0139341, 0.0139369, 0.013944, 0.0139563, 0.0139734, 0.0139953" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00464207, -0.00266257, -0.000255458, 0.00416779, 0.0120021, 0.0254129, 0.04794", \
            "-0.00464752, -0.00450121, -0.00373988, -0.00129445, 0.00460487, 0.0164534, 0.037991", \
            "-0.00464728, -0.00463555, -0.00448635, -0.00339337, 0.000461944, 0.0100818, 0.0297028", \
            "-0.0046472, -0.00464473, -0.00463816, -0.00451556, -0.00313954, 0.00247256, 0.0175088", \
            "-0.0046472, -0.00464627, -0.00464558, -0.00464081, -0.00455866, -0.00308388, 0.00451132", \
            "-0.00464725, -0.00464605, -0.00464597, -0.004646, -0.00464256, -0.00459173, -0.00328791", \
            "-0.00464758, -0.00464662, -0.00464634, -0.00464618, -0.00464676, -0.00464416, -0.00461162" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00464631, 0.00464241, 0.00464168, 0.00464081, 0.00464, 0.00463955, 0.00463922", \
            "0.00464743, 0.00464622, 0.00464594, 0.00464591, 0.00464497, 0.00464434, 0.00464402", \
            "0.00464674, 0.00464626, 0.00464638, 0.00464594, 0.00464598, 0.00464524, 0.00464464", \
            "0.00464671, 0.00464844, 0.00464643, 0.00464633, 0.00464679, 0.00464613, 0.00464586", \
            "0.00464692, 0.00464843, 0.00464813, 0.00464752, 0.00464644, 0.00464666, 0.00464661", \
            "0.00464731, 0.00464747, 0.00464773, 0.00464803, 0.00464802, 0.00464681, 0.00464708", \
            "0.00464737, 0.00464761, 0.00464743, 0.00464742, 0.00464791, 0.00464821, 0.00464762" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000463844, -0.000464653, -0.000464664, -0.000464792, -0.000465037, -0.00046487, -0.000464892", \
            "-0.000464804, -0.000464227, -0.000464483, -0.000464868, -0.000464789, -0.000464886, -0.000464925", \
            "-0.000464112, -0.000463808, -0.000464216, -0.00046462, -0.000464669, -0.000464798, -0.000464902", \
            "-0.000463745, -0.000463916, -0.000463654, -0.000464204, -0.000464564, -0.000464701, -0.000464737", \
            "-0.000463742, -0.000464755, -0.000464551, -0.000463642, -0.000464122, -0.000464467, -0.000464637", \
            "-0.000463798, -0.000464442, -0.000464536, -0.000464762, -0.000463855, -0.000464003, -0.000464428", \
            "-0.00046344, -0.000464223, -0.000464267, -0.000464497, -0.00046475, -0.000464293, -0.000463799" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000465239, 0.000466246, 0.000466323, 0.000466324, 0.000466417, 0.000466394, 0.000466464", \
            "0.000464735, 0.000465748, 0.000465874, 0.000465932, 0.000466041, 0.000466057, 0.000466088", \
            "0.000465039, 0.000465618, 0.000465649, 0.000465766, 0.000465855, 0.000465996, 0.000466015", \
            "0.000464773, 0.000465313, 0.000465441, 0.000465658, 0.000465584, 0.0004657, 0.000465804", \
            "0.000464832, 0.000465493, 0.00046476, 0.000465235, 0.000465363, 0.000465373, 0.000465616", \
            "0.000464388, 0.000465441, 0.000465511, 0.000464997, 0.000465036, 0.000465369, 0.000465349", \
            "0.000464, 0.000465481, 0.000465118, 0.000465429, 0.00046545, 0.000464735, 0.000465279" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00255296, -0.00156361, -0.000360061, 0.0018515, 0.00576855, 0.012474, 0.0237375", \
            "-0.00255616, -0.00248272, -0.00210218, -0.000879661, 0.00207004, 0.00799427, 0.018763", \
            "-0.0025557, -0.00254968, -0.00247528, -0.00192899, -1.36234e-06, 0.00480848, 0.0146189", \
            "-0.00255547, -0.00255432, -0.00255091, -0.00248988, -0.00180205, 0.00100393, 0.00852205", \
            "-0.00255547, -0.00255551, -0.00255506, -0.00255223, -0.00251139, -0.00177417, 0.00202334", \
            "-0.00255552, -0.00255525, -0.00255525, -0.00255538, -0.00255321, -0.00252787, -0.00187617", \
            "-0.00255551, -0.00255542, -0.00255531, -0.00255534, -0.00255576, -0.00255422, -0.00253771" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00255578, 0.00255433, 0.002554, 0.00255356, 0.00255321, 0.00255297, 0.00255284", \
            "0.00255608, 0.00255598, 0.00255591, 0.00255592, 0.00255551, 0.0025552, 0.00255505", \
            "0.00255589, 0.00255594, 0.00255601, 0.00255585, 0.00255592, 0.00255562, 0.00255533", \
            "0.00255574, 0.00255688, 0.00255594, 0.00255599, 0.00255619, 0.00255592, 0.00255583", \
            "0.00255588, 0.00255696, 0.00255644, 0.00255638, 0.0025559, 0.00255602, 0.00255611", \
            "0.00255585, 0.00255646, 0.00255662, 0.00255651, 0.00255653, 0.00255609, 0.00255621", \
            "0.00255569, 0.00255655, 0.00255628, 0.00255642, 0.00255668, 0.00255647, 0.00255645" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0224314;
      rise_capacitance : 0.0306331;
      rise_capacitance_range (0.00690116, 0.0306331);
      fall_capacitance : 0.0142296;
      fall_capacitance_range (0.00689992, 0.0142296);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0274577;
      rise_capacitance : 0.0274433;
      rise_capacitance_range (0.00584465, 0.0274433);
      fall_capacitance : 0.027472;
      fall_capacitance_range (0.00584269, 0.027472);
    }
  }
}
