/* written by python -m plmuller.views mutex_1 */
library (plmuller_mutex_1_slow_1p08V_125C) {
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
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (mutex_1) {
    area : 29.0304;
    cell_footprint : "mutex";
    cell_leakage_power : 1247.92;
    leakage_power () {
      value : 1211.84;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 1235.54;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 1235.54;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 1278.33;
      when : "R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 1278.33;
      when : "R1&R2&G1&!G2";
    }
    statetable ("R1 R2", "IW") {
      table : "H L : - : H, \
               L H : - : L, \
               L L : - : N, \
               H H : - : N";
    }
    pin (IW) {
      direction : internal;
      internal_node : "IW";
    }
    pin (G1) {
      direction : output;
      function : "R1&(!R2|IW)";
      min_capacitance : 0.001;
      max_capacitance : 0.01;
      timing () {
        related_pin : "R1";
        sdf_cond : "R2 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R2";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.448186, 0.512209, 0.570005, 0.649596, 0.780344, 0.998787, 1.36472, 1.97304", \
            "0.479556, 0.543593, 0.601413, 0.681075, 0.812281, 1.0315, 1.39642, 2.00364", \
            "0.507582, 0.571628, 0.629448, 0.709116, 0.840352, 1.05966, 1.42518, 2.03351", \
            "0.561917, 0.625957, 0.683791, 0.763472, 0.894716, 1.11401, 1.47927, 2.08751", \
            "0.657261, 0.721316, 0.779148, 0.858847, 0.990115, 1.20948, 1.57481, 2.18311", \
            "0.800532, 0.864609, 0.922431, 1.0021, 1.13335, 1.35273, 1.71827, 2.32689", \
            "1.00175, 1.06588, 1.1236, 1.20321, 1.33438, 1.55365, 1.91902, 2.52745" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399492, 0.112824, 0.1922, 0.304604, 0.491325, 0.804143, 1.32566, 2.19531", \
            "0.04008, 0.112799, 0.192218, 0.304612, 0.491331, 0.804088, 1.32573, 2.19529", \
            "0.0400671, 0.112779, 0.192214, 0.304618, 0.491315, 0.804279, 1.32574, 2.19529", \
            "0.039985, 0.112843, 0.192218, 0.304608, 0.491342, 0.80426, 1.32568, 2.19526", \
            "0.0401443, 0.112825, 0.192226, 0.304605, 0.491342, 0.804315, 1.32573, 2.19527", \
            "0.0402637, 0.112933, 0.192209, 0.30459, 0.491333, 0.804262, 1.32564, 2.19529", \
            "0.0408067, 0.113082, 0.192265, 0.304582, 0.491201, 0.804072, 1.32571, 2.19529" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.326508, 0.410151, 0.459504, 0.539796, 0.673693, 0.898805, 1.27225", \
            "0.36161, 0.445253, 0.494674, 0.575337, 0.709785, 0.933564, 1.30603", \
            "0.397143, 0.480791, 0.530209, 0.610941, 0.7456, 0.969917, 1.34297", \
            "0.468101, 0.551744, 0.601169, 0.681918, 0.8166, 1.04081, 1.41385", \
            "0.590601, 0.674259, 0.723696, 0.804475, 0.939301, 1.16377, 1.53739", \
            "0.766763, 0.850539, 0.899973, 0.980721, 1.11543, 1.33987, 1.71338", \
            "1.00593, 1.08998, 1.1394, 1.22013, 1.35479, 1.5791, 1.95246" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0325672, 0.120072, 0.183453, 0.290018, 0.469631, 0.769416, 1.26889", \
            "0.0325668, 0.120069, 0.183492, 0.289982, 0.469546, 0.769396, 1.26884", \
            "0.0326496, 0.12006, 0.183453, 0.289986, 0.469621, 0.769416, 1.26893", \
            "0.0326204, 0.120099, 0.183459, 0.289996, 0.469577, 0.769424, 1.26879", \
            "0.0327334, 0.120125, 0.183494, 0.290046, 0.469619, 0.76928, 1.26885", \
            "0.0330586, 0.120195, 0.183486, 0.290021, 0.469565, 0.76942, 1.2688", \
            "0.0338107, 0.120351, 0.18362, 0.290085, 0.469618, 0.769246, 1.26903" \
          );
        }
      }
      timing () {
        related_pin : "R1";
        sdf_cond : "R2 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.336173, 0.41942, 0.468803, 0.550138, 0.684746, 0.909758, 1.28324", \
            "0.371282, 0.454527, 0.503972, 0.58569, 0.720876, 0.944548, 1.31723", \
            "0.406913, 0.490157, 0.539618, 0.621403, 0.756765, 0.981004, 1.35416", \
            "0.478218, 0.561481, 0.610958, 0.692776, 0.828127, 1.05225, 1.42531", \
            "0.604914, 0.688197, 0.737714, 0.819565, 0.954935, 1.17897, 1.55217", \
            "0.793384, 0.876822, 0.926263, 1.00804, 1.14354, 1.3678, 1.74109", \
            "1.05285, 1.13667, 1.18598, 1.26751, 1.4032, 1.62726, 2.00034" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0325922, 0.119944, 0.184596, 0.291903, 0.471409, 0.769926, 1.26876", \
            "0.0325931, 0.119946, 0.184564, 0.291872, 0.471491, 0.77007, 1.26889", \
            "0.0325746, 0.119946, 0.184605, 0.29188, 0.471378, 0.769917, 1.26878", \
            "0.0325692, 0.11993, 0.184635, 0.291896, 0.471449, 0.769961, 1.26889", \
            "0.0326237, 0.120019, 0.184709, 0.291893, 0.471461, 0.770014, 1.26877", \
            "0.0331926, 0.120029, 0.184547, 0.291888, 0.471531, 0.770155, 1.26879", \
            "0.0342639, 0.120097, 0.184277, 0.291832, 0.471466, 0.770443, 1.26891" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        sdf_cond : "R1 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.582997, 0.646959, 0.704757, 0.78419, 0.914671, 1.13287, 1.49864, 2.10664", \
            "0.618306, 0.682266, 0.740066, 0.819562, 0.95041, 1.16918, 1.53371, 2.14123", \
            "0.653603, 0.717559, 0.775365, 0.854871, 0.985786, 1.20477, 1.56983, 2.17761", \
            "0.722324, 0.786284, 0.844085, 0.923585, 1.05453, 1.27353, 1.63853, 2.24642", \
            "0.840915, 0.904892, 0.962682, 1.04219, 1.17314, 1.3922, 1.75738, 2.36541", \
            "1.02659, 1.09059, 1.14838, 1.2279, 1.35885, 1.57789, 1.94304, 2.55122", \
            "1.28666, 1.35077, 1.40856, 1.48809, 1.61901, 1.838, 2.20309, 2.8113" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400704, 0.112808, 0.19222, 0.30463, 0.491378, 0.804253, 1.326, 2.19563", \
            "0.0400611, 0.112817, 0.192217, 0.304621, 0.491412, 0.804322, 1.32591, 2.19555", \
            "0.0400076, 0.112833, 0.192222, 0.304637, 0.491412, 0.804456, 1.32601, 2.19562", \
            "0.0400592, 0.112817, 0.192221, 0.30463, 0.4914, 0.804446, 1.32594, 2.19558", \
            "0.0399275, 0.112814, 0.192195, 0.30463, 0.491411, 0.804271, 1.32603, 2.19562", \
            "0.0402163, 0.112867, 0.192238, 0.304638, 0.491392, 0.804445, 1.32605, 2.19553", \
            "0.0406619, 0.113055, 0.192285, 0.304573, 0.491261, 0.804357, 1.32595, 2.19562" \
          );
        }
      }
      internal_power () {
        related_pin : "R1";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107927, 0.0110073, 0.0111154, 0.0111837, 0.0112246, 0.0112512, 0.0113198, 0.0111006", \
            "0.0107201, 0.0109342, 0.0110315, 0.0110985, 0.0111489, 0.011169, 0.0111255, 0.0109936", \
            "0.0106799, 0.0108934, 0.0109895, 0.0110566, 0.011107, 0.0111407, 0.01124, 0.0113617", \
            "0.0106327, 0.0108454, 0.0109404, 0.0110068, 0.0110563, 0.0110917, 0.011174, 0.0109121", \
            "0.0106157, 0.0108258, 0.0109192, 0.0109858, 0.0110347, 0.0110726, 0.0110433, 0.0113089", \
            "0.010719, 0.0109235, 0.0110144, 0.0110786, 0.0111273, 0.0111575, 0.0111553, 0.0109804", \
            "0.011149, 0.0113434, 0.0114301, 0.0114924, 0.0115402, 0.0115718, 0.0116523, 0.011695" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011622, 0.0119062, 0.0119406, 0.0119733, 0.0119808, 0.0119873, 0.0120223", \
            "0.0115363, 0.0118244, 0.0118611, 0.0118832, 0.0118908, 0.0119141, 0.0118711", \
            "0.011474, 0.0117627, 0.0117992, 0.0118218, 0.0118392, 0.0118389, 0.0118425", \
            "0.011393, 0.0116817, 0.0117185, 0.0117411, 0.0117562, 0.0117814, 0.0117674", \
            "0.0113451, 0.0116321, 0.0116699, 0.011693, 0.0117059, 0.0116692, 0.0116159", \
            "0.0114191, 0.0117027, 0.0117429, 0.0117662, 0.0117745, 0.0117846, 0.0117839", \
            "0.0117773, 0.0120518, 0.0120954, 0.0121242, 0.0121441, 0.0121625, 0.0121546" \
          );
        }
      }
      internal_power () {
        related_pin : "R2";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115549, 0.0117295, 0.0117735, 0.011798, 0.0118156, 0.0118147, 0.0118219, 0.0117494", \
            "0.0115034, 0.0116779, 0.0117219, 0.0117478, 0.011761, 0.0117638, 0.0117906, 0.0116202", \
            "0.0114564, 0.0116302, 0.0116743, 0.0117, 0.0117145, 0.0117194, 0.0116577, 0.0116752", \
            "0.0113822, 0.0115558, 0.0116002, 0.0116259, 0.0116396, 0.011642, 0.0116832, 0.0116659", \
            "0.0113105, 0.0114833, 0.0115301, 0.0115571, 0.011571, 0.0115702, 0.0115514, 0.0114269", \
            "0.011313, 0.0114846, 0.0115356, 0.0115658, 0.0115789, 0.0115754, 0.0114973, 0.0114986", \
            "0.0114987, 0.011667, 0.0117239, 0.0117591, 0.0117789, 0.0117868, 0.0118211, 0.0118035" \
          );
        }
      }
    }
    pin (G2) {
      direction : output;
      function : "R2&(!R1|!IW)";
      min_capacitance : 0.001;
      max_capacitance : 0.01;
      timing () {
        related_pin : "R1";
        sdf_cond : "R2 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.572083, 0.636706, 0.694149, 0.773202, 0.903365, 1.12123, 1.48675, 2.09472", \
            "0.607084, 0.671707, 0.72915, 0.808261, 0.938802, 1.15726, 1.52142, 2.12872", \
            "0.642363, 0.706997, 0.764433, 0.843558, 0.974161, 1.19281, 1.55755, 2.16522", \
            "0.711914, 0.776547, 0.833984, 0.913114, 1.04375, 1.26244, 1.62713, 2.23491", \
            "0.835884, 0.900522, 0.957954, 1.03709, 1.16776, 1.38651, 1.75153, 2.35944", \
            "1.03444, 1.09914, 1.15657, 1.2357, 1.36633, 1.58504, 1.94973, 2.55777", \
            "1.31279, 1.37774, 1.43517, 1.51426, 1.64486, 1.86354, 2.22828, 2.83611" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393295, 0.111749, 0.190757, 0.303006, 0.489607, 0.80248, 1.3242, 2.19378", \
            "0.0393294, 0.111749, 0.190751, 0.302992, 0.489691, 0.802529, 1.32428, 2.19382", \
            "0.039298, 0.111751, 0.190755, 0.303015, 0.489655, 0.802492, 1.3242, 2.19376", \
            "0.0392997, 0.11175, 0.19076, 0.303015, 0.489684, 0.802526, 1.32426, 2.19385", \
            "0.0392397, 0.111724, 0.190729, 0.303, 0.489703, 0.802502, 1.32424, 2.1938", \
            "0.0392671, 0.111805, 0.190772, 0.303021, 0.489712, 0.802566, 1.32426, 2.1938", \
            "0.0398375, 0.111961, 0.190834, 0.30297, 0.489572, 0.802474, 1.32424, 2.19381" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        sdf_cond : "R1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R1";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.408776, 0.473784, 0.531432, 0.610707, 0.741054, 0.959081, 1.32461, 1.93263", \
            "0.440347, 0.505401, 0.563052, 0.642409, 0.773199, 0.992005, 1.35663, 1.96379", \
            "0.468546, 0.533601, 0.591258, 0.670622, 0.801444, 1.02037, 1.38562, 1.99372", \
            "0.522764, 0.587818, 0.645483, 0.72486, 0.855689, 1.07455, 1.43939, 2.04741", \
            "0.614763, 0.67983, 0.737509, 0.816897, 0.947787, 1.16678, 1.53212, 2.14061", \
            "0.750248, 0.815351, 0.873022, 0.952394, 1.08327, 1.30224, 1.66736, 2.27557", \
            "0.936703, 1.0019, 1.05952, 1.13885, 1.26967, 1.48853, 1.85348, 2.46146" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393601, 0.111728, 0.190761, 0.303003, 0.489674, 0.802494, 1.32417, 2.19364", \
            "0.0393207, 0.111736, 0.190749, 0.303007, 0.48968, 0.802488, 1.3241, 2.19375", \
            "0.0393145, 0.111742, 0.190753, 0.303013, 0.489694, 0.802489, 1.32411, 2.19373", \
            "0.0392849, 0.111706, 0.190751, 0.303004, 0.48968, 0.80248, 1.32417, 2.1937", \
            "0.0393976, 0.111734, 0.190765, 0.30302, 0.489711, 0.802512, 1.32403, 2.19372", \
            "0.0395438, 0.111784, 0.190751, 0.30297, 0.489699, 0.802517, 1.32416, 2.19367", \
            "0.0399097, 0.111918, 0.190808, 0.302954, 0.489563, 0.802478, 1.32412, 2.19364" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29981, 0.384146, 0.433285, 0.513333, 0.647117, 0.872179, 1.24628", \
            "0.33531, 0.419633, 0.468842, 0.549266, 0.6836, 0.907406, 1.28014", \
            "0.371123, 0.45546, 0.504664, 0.585161, 0.719686, 0.944032, 1.31781", \
            "0.44172, 0.526067, 0.575271, 0.655764, 0.790245, 1.0145, 1.38747", \
            "0.557311, 0.641694, 0.690908, 0.771406, 0.905913, 1.13012, 1.50308", \
            "0.719503, 0.80397, 0.853197, 0.933697, 1.06823, 1.29247, 1.6658", \
            "0.936798, 1.02153, 1.07077, 1.15124, 1.28575, 1.50979, 1.883" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0317224, 0.118586, 0.181471, 0.287665, 0.46703, 0.766918, 1.26631", \
            "0.0317454, 0.118588, 0.181473, 0.287686, 0.467158, 0.766936, 1.26646", \
            "0.0317439, 0.118574, 0.18146, 0.287685, 0.467075, 0.766912, 1.26632", \
            "0.0316846, 0.118553, 0.181455, 0.287686, 0.467153, 0.76694, 1.26641", \
            "0.0317068, 0.118562, 0.181464, 0.287684, 0.467111, 0.766878, 1.26642", \
            "0.0319339, 0.118631, 0.181484, 0.287647, 0.467112, 0.76681, 1.26629", \
            "0.032368, 0.118742, 0.181539, 0.287665, 0.467145, 0.766906, 1.26656" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        sdf_cond : "R1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.308746, 0.392208, 0.440633, 0.520537, 0.655346, 0.880121, 1.25363", \
            "0.344276, 0.427739, 0.476231, 0.556494, 0.691878, 0.91549, 1.28837", \
            "0.380276, 0.46373, 0.512229, 0.592585, 0.728191, 0.952242, 1.32542", \
            "0.451569, 0.534967, 0.583479, 0.663897, 0.799426, 1.02338, 1.39683", \
            "0.572078, 0.655522, 0.704048, 0.78455, 0.920136, 1.14442, 1.51785", \
            "0.746034, 0.829789, 0.878335, 0.958576, 1.09421, 1.31826, 1.69147", \
            "0.983699, 1.06818, 1.11679, 1.19666, 1.33234, 1.5562, 1.92914" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315802, 0.117038, 0.180318, 0.287852, 0.467959, 0.767505, 1.26598", \
            "0.0315298, 0.117042, 0.180328, 0.287895, 0.467877, 0.767633, 1.26601", \
            "0.0315425, 0.11703, 0.180329, 0.28791, 0.467959, 0.767482, 1.26597", \
            "0.0316377, 0.117043, 0.180414, 0.28795, 0.46795, 0.767525, 1.26608", \
            "0.0316657, 0.117039, 0.180469, 0.287977, 0.46804, 0.767572, 1.26602", \
            "0.0321123, 0.11717, 0.180276, 0.287849, 0.467914, 0.767664, 1.2661", \
            "0.0331294, 0.117499, 0.180019, 0.287669, 0.467604, 0.767772, 1.26608" \
          );
        }
      }
      internal_power () {
        related_pin : "R1";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011711, 0.0118961, 0.0119584, 0.0119906, 0.0120059, 0.0119971, 0.0120061, 0.0119556", \
            "0.0116483, 0.011833, 0.0118954, 0.0119287, 0.0119406, 0.0119371, 0.0119332, 0.0118411", \
            "0.0115908, 0.0117762, 0.0118387, 0.0118721, 0.0118853, 0.0118841, 0.0118473, 0.0118837", \
            "0.0115015, 0.0116869, 0.0117496, 0.0117833, 0.0117961, 0.0117915, 0.011789, 0.0117226", \
            "0.0114203, 0.011603, 0.0116669, 0.0117015, 0.0117148, 0.0117101, 0.011654, 0.0115478", \
            "0.011418, 0.0115969, 0.0116617, 0.0116988, 0.0117103, 0.0117002, 0.0116609, 0.0116104", \
            "0.0116142, 0.0117835, 0.0118489, 0.0118892, 0.0119091, 0.0119121, 0.0119095, 0.0118569" \
          );
        }
      }
      internal_power () {
        related_pin : "R2";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100772, 0.0102265, 0.0102968, 0.0103238, 0.0103157, 0.0102933, 0.0102238, 0.0103198", \
            "0.0100206, 0.0101696, 0.01023, 0.0102557, 0.0102547, 0.0102185, 0.0102358, 0.0103088", \
            "0.0099932, 0.0101415, 0.0102007, 0.0102265, 0.0102264, 0.0102097, 0.0101149, 0.0101964", \
            "0.00996955, 0.0101171, 0.010175, 0.0102004, 0.0101998, 0.0101791, 0.0101342, 0.0102587", \
            "0.00997723, 0.0101223, 0.0101789, 0.0102046, 0.0102075, 0.0102053, 0.0103189, 0.0103563", \
            "0.0101035, 0.0102432, 0.0102978, 0.0103227, 0.0103231, 0.0103065, 0.0102861, 0.0104101", \
            "0.0105561, 0.0106868, 0.0107389, 0.0107642, 0.010767, 0.0107478, 0.0107451, 0.0106355" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112233, 0.0114042, 0.0114062, 0.0114085, 0.0113939, 0.0114233, 0.0113682", \
            "0.0111544, 0.0113351, 0.011339, 0.0113348, 0.0113279, 0.0113287, 0.011221", \
            "0.0111064, 0.0112872, 0.011291, 0.0112874, 0.0112811, 0.0112234, 0.0112651", \
            "0.0110504, 0.0112308, 0.0112346, 0.0112314, 0.0112243, 0.0112563, 0.0112495", \
            "0.0110218, 0.0112041, 0.0112092, 0.0112057, 0.011196, 0.0112075, 0.0111003", \
            "0.011111, 0.0112968, 0.0113051, 0.0113016, 0.0112925, 0.011244, 0.0112615", \
            "0.0114739, 0.0116624, 0.0116759, 0.0116766, 0.011672, 0.0116965, 0.0116829" \
          );
        }
      }
    }
    pin (R1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00181801;
      rise_capacitance : 0.00180359;
      rise_capacitance_range (0.00154447, 0.00206271);
      fall_capacitance : 0.00183243;
      fall_capacitance_range (0.00154523, 0.00206806);
      internal_power () {
        when : "R2&!G1&G2";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000801184, -0.000802099, -0.000802162, -0.000802056, -0.000801584, -0.000800614, -0.000799016" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000817429, 0.000805112, 0.000803045, 0.000801374, 0.000800073, 0.000799132, 0.000798286" \
          );
        }
      }
    }
    pin (R2) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00165732;
      rise_capacitance : 0.00167597;
      rise_capacitance_range (0.00152418, 0.00182777);
      fall_capacitance : 0.00163866;
      fall_capacitance_range (0.00141886, 0.00183112);
      internal_power () {
        when : "R1&G1&!G2";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000645461, -0.000646442, -0.000647759, -0.000647539, -0.00064761, -0.000647613, -0.000647714" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000700024, 0.000688709, 0.000686693, 0.000685142, 0.000683892, 0.000682947, 0.000682121" \
          );
        }
      }
    }
  }
}
