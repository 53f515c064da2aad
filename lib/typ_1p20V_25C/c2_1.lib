/* written by python -m plmuller.views c2_1 */
library (plmuller_c2_1_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
  cell (c2_1) {
    area : 18.144;
    cell_footprint : "c2";
    cell_leakage_power : 253.509;
    leakage_power () {
      value : 217.943;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 206.901;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 315.291;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 226.6;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 285.023;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 269.296;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0778008, 0.145192, 0.204704, 0.282339, 0.406242, 0.613118, 0.958337, 1.53182", \
            "0.107798, 0.175015, 0.234601, 0.312461, 0.436516, 0.642997, 0.986905, 1.56067", \
            "0.135083, 0.202799, 0.262345, 0.340182, 0.464276, 0.670952, 1.01475, 1.5879", \
            "0.178354, 0.249779, 0.309461, 0.387217, 0.511312, 0.718071, 1.06253, 1.63601", \
            "0.242222, 0.321653, 0.382595, 0.460713, 0.584818, 0.791494, 1.1358, 1.70928", \
            "0.331956, 0.427028, 0.490106, 0.568833, 0.692869, 0.899365, 1.24351, 1.81688", \
            "0.457015, 0.577157, 0.644559, 0.724023, 0.847775, 1.0538, 1.39746, 1.97086" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256648, 0.106142, 0.182903, 0.286948, 0.460081, 0.754794, 1.25112, 2.07886", \
            "0.0256935, 0.105965, 0.182692, 0.286751, 0.460097, 0.755225, 1.25087, 2.07866", \
            "0.0274491, 0.106006, 0.182545, 0.286572, 0.460046, 0.754966, 1.25086, 2.07867", \
            "0.032494, 0.108153, 0.183255, 0.286676, 0.459983, 0.755172, 1.25151, 2.07907", \
            "0.0420651, 0.114173, 0.186794, 0.288557, 0.460641, 0.755288, 1.2514, 2.07916", \
            "0.0586013, 0.126772, 0.193892, 0.29207, 0.461947, 0.755569, 1.25173, 2.07921", \
            "0.0835674, 0.150638, 0.207691, 0.298424, 0.464222, 0.756054, 1.2514, 2.07944" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.103538, 0.182491, 0.236186, 0.299989, 0.402602, 0.574368, 0.860578, 1.33899", \
            "0.132358, 0.210594, 0.264299, 0.328355, 0.431408, 0.603893, 0.892299, 1.371", \
            "0.163023, 0.240313, 0.293876, 0.357879, 0.460865, 0.633119, 0.920089, 1.39856", \
            "0.219678, 0.298857, 0.352146, 0.416044, 0.518986, 0.691006, 0.977332, 1.45574", \
            "0.31779, 0.402462, 0.456553, 0.520605, 0.623528, 0.795561, 1.0821, 1.5604", \
            "0.4903, 0.58181, 0.636947, 0.701174, 0.804041, 0.976023, 1.26224, 1.74061", \
            "0.799195, 0.897923, 0.954116, 1.01845, 1.121, 1.29263, 1.57856, 2.05699" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378094, 0.10191, 0.153742, 0.22972, 0.363338, 0.596695, 0.988532, 1.64136", \
            "0.037338, 0.101516, 0.153461, 0.229577, 0.363277, 0.596693, 0.98855, 1.64132", \
            "0.0378225, 0.101086, 0.153157, 0.229396, 0.363189, 0.596581, 0.98844, 1.64128", \
            "0.043169, 0.101807, 0.153025, 0.229207, 0.363124, 0.596648, 0.988477, 1.64163", \
            "0.0518108, 0.106548, 0.155711, 0.230452, 0.363571, 0.596845, 0.988638, 1.64177", \
            "0.0637451, 0.113081, 0.159551, 0.232532, 0.364593, 0.597288, 0.989075, 1.64182", \
            "0.0778468, 0.121048, 0.164185, 0.235006, 0.365358, 0.597536, 0.989235, 1.64226" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0831203, 0.150758, 0.210296, 0.287973, 0.411712, 0.618346, 0.963563, 1.53704", \
            "0.115304, 0.182549, 0.242132, 0.319977, 0.443993, 0.65043, 0.994256, 1.56779", \
            "0.146373, 0.213844, 0.273356, 0.351146, 0.475205, 0.681658, 1.02574, 1.59878", \
            "0.19381, 0.265518, 0.325172, 0.40287, 0.526926, 0.733616, 1.07795, 1.6512", \
            "0.261316, 0.342443, 0.403282, 0.481505, 0.605753, 0.81234, 1.15657, 1.7299", \
            "0.354774, 0.454822, 0.517754, 0.596236, 0.720275, 0.927039, 1.27125, 1.8447", \
            "0.486665, 0.614855, 0.682462, 0.761412, 0.884831, 1.09085, 1.4346, 2.00852" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257747, 0.106232, 0.183023, 0.287012, 0.460315, 0.754884, 1.25087, 2.07881", \
            "0.0256208, 0.105977, 0.182719, 0.286751, 0.46016, 0.755186, 1.25083, 2.07872", \
            "0.0275885, 0.105938, 0.182507, 0.28657, 0.45999, 0.75516, 1.25069, 2.07871", \
            "0.0339362, 0.108483, 0.183408, 0.286625, 0.459946, 0.755074, 1.25127, 2.07899", \
            "0.0461312, 0.115215, 0.187356, 0.289051, 0.461041, 0.755484, 1.25148, 2.07895", \
            "0.0658273, 0.130431, 0.195059, 0.292491, 0.462568, 0.756486, 1.25224, 2.07933", \
            "0.0948257, 0.158323, 0.210848, 0.299161, 0.464389, 0.756543, 1.2524, 2.08036" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105511, 0.18473, 0.238448, 0.302241, 0.404695, 0.576349, 0.862436, 1.3408", \
            "0.137715, 0.215767, 0.269413, 0.333377, 0.436315, 0.608574, 0.896279, 1.37467", \
            "0.175363, 0.252108, 0.305587, 0.369536, 0.472486, 0.64464, 0.931596, 1.41008", \
            "0.248031, 0.325636, 0.378789, 0.442648, 0.545567, 0.717522, 1.00354, 1.48188", \
            "0.374962, 0.458004, 0.511603, 0.575613, 0.678412, 0.850355, 1.13661, 1.61505", \
            "0.599426, 0.689281, 0.743454, 0.807201, 0.910197, 1.08258, 1.36848, 1.84678", \
            "1.00557, 1.10241, 1.15712, 1.22072, 1.32284, 1.49453, 1.78068, 2.25952" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0380829, 0.102075, 0.153826, 0.229863, 0.363352, 0.596668, 0.988584, 1.64138", \
            "0.0372333, 0.10146, 0.153406, 0.229558, 0.363248, 0.596745, 0.988506, 1.6417", \
            "0.0369668, 0.100868, 0.152996, 0.22925, 0.363165, 0.596715, 0.988584, 1.64141", \
            "0.0430524, 0.101012, 0.152709, 0.229103, 0.363092, 0.59664, 0.988637, 1.64165", \
            "0.0538086, 0.10567, 0.155244, 0.23031, 0.363536, 0.596756, 0.988706, 1.64165", \
            "0.067927, 0.111882, 0.158412, 0.23229, 0.365151, 0.598052, 0.989366, 1.64171", \
            "0.0833816, 0.119624, 0.162303, 0.233883, 0.365279, 0.598457, 0.990523, 1.64315" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113133, 0.0114595, 0.0115032, 0.011519, 0.0115578, 0.0117314, 0.0119084, 0.0116562", \
            "0.0111963, 0.0113417, 0.0113867, 0.0114299, 0.0114336, 0.0114671, 0.0112572, 0.0114017", \
            "0.0112481, 0.0113803, 0.0114283, 0.0114576, 0.0114619, 0.0113181, 0.0111977, 0.0111821", \
            "0.0115402, 0.0116311, 0.0116789, 0.011715, 0.0117348, 0.011782, 0.0118982, 0.0119188", \
            "0.012296, 0.0123008, 0.0123347, 0.0123635, 0.0123864, 0.012409, 0.0124313, 0.0124023", \
            "0.0139218, 0.013767, 0.0137628, 0.0137704, 0.013786, 0.0137942, 0.0138805, 0.0138529", \
            "0.0171186, 0.0166925, 0.0166162, 0.0165776, 0.0165556, 0.0165452, 0.0165433, 0.0165536" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214444, 0.0214825, 0.0214849, 0.0215131, 0.0215611, 0.0215111, 0.021379, 0.0212453", \
            "0.0216564, 0.0216761, 0.021716, 0.0217377, 0.0217791, 0.0217968, 0.0220102, 0.022072", \
            "0.0223732, 0.0223618, 0.0224032, 0.02243, 0.0224351, 0.0224391, 0.0224778, 0.0225474", \
            "0.0242534, 0.0241551, 0.0241843, 0.0242102, 0.0242396, 0.0241516, 0.0240914, 0.0241673", \
            "0.0280806, 0.0278402, 0.027843, 0.0278617, 0.0278776, 0.0278691, 0.0280233, 0.0279614", \
            "0.0353633, 0.034926, 0.0348762, 0.0348657, 0.0348681, 0.0348847, 0.0347917, 0.0347529", \
            "0.0487654, 0.0480838, 0.0479529, 0.0478857, 0.0478489, 0.0478242, 0.0478349, 0.0478291" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124482, 0.01262, 0.0126502, 0.0126826, 0.0126889, 0.0128726, 0.0130628, 0.0127073", \
            "0.0122552, 0.0124107, 0.0124665, 0.012517, 0.0125479, 0.0125928, 0.012492, 0.0126065", \
            "0.012254, 0.0123865, 0.0124443, 0.0124712, 0.012462, 0.0124281, 0.0123197, 0.0123749", \
            "0.0125343, 0.0126116, 0.012667, 0.0127085, 0.0127489, 0.0127289, 0.012845, 0.0129088", \
            "0.0133495, 0.0133214, 0.0133574, 0.0133921, 0.0134269, 0.0134722, 0.0135449, 0.0135459", \
            "0.0151864, 0.0149666, 0.0149569, 0.014964, 0.0149824, 0.0150122, 0.0149725, 0.0150457", \
            "0.0188689, 0.0183198, 0.0182218, 0.0181693, 0.0181414, 0.0181424, 0.0181573, 0.018176" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210552, 0.0210897, 0.021116, 0.0210942, 0.0211306, 0.0210429, 0.0209029, 0.020714", \
            "0.021172, 0.0211794, 0.0212146, 0.0212312, 0.0212311, 0.0212653, 0.0213402, 0.0213305", \
            "0.022088, 0.0220601, 0.0220983, 0.0221181, 0.022137, 0.0221426, 0.0222755, 0.0222551", \
            "0.0246476, 0.0245194, 0.0245437, 0.0245656, 0.0245781, 0.0246316, 0.0243609, 0.0243291", \
            "0.0297705, 0.0294595, 0.0294362, 0.029443, 0.0294595, 0.0295153, 0.0294533, 0.0295155", \
            "0.0392473, 0.0387008, 0.0386184, 0.0385731, 0.03855, 0.0385042, 0.0385411, 0.0383453", \
            "0.0565603, 0.0557457, 0.0555705, 0.0554624, 0.0553721, 0.0553505, 0.0551706, 0.0551331" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00240966;
      rise_capacitance : 0.00238703;
      rise_capacitance_range (0.00228562, 0.00248399);
      fall_capacitance : 0.0024323;
      fall_capacitance_range (0.00230822, 0.00258739);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0017046, -0.0017206, -0.00173024, -0.00173975, -0.00174833, -0.00175465, -0.00175873" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00172188, 0.00170579, 0.0017034, 0.00170205, 0.00170104, 0.00170071, 0.00170046" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00146481, -0.00154265, -0.00156175, -0.00157909, -0.00159417, -0.00160757, -0.00161989" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181616, 0.00180818, 0.00180148, 0.00179931, 0.00179887, 0.00179887, 0.00179875" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00235215;
      rise_capacitance : 0.00235489;
      rise_capacitance_range (0.00196238, 0.00304972);
      fall_capacitance : 0.00234942;
      fall_capacitance_range (0.00188701, 0.00306216);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00200727, -0.00203211, -0.00204122, -0.00204747, -0.0020504, -0.0020489, -0.00204356" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00220088, 0.00220511, 0.00220623, 0.00220702, 0.00220883, 0.00221194, 0.00221688" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000345178, -0.000340548, -0.000340426, -0.000339875, -0.000339112, -0.000337824, -0.00033584" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000426647, 0.000420044, 0.000420872, 0.000421912, 0.000423235, 0.000424746, 0.000427125" \
          );
        }
      }
    }
  }
}
