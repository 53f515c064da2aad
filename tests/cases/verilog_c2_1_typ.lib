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
    cell_leakage_power : 238.137;
    leakage_power () {
      value : 217.943;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 206.898;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 296.477;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 208.588;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 266.466;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 232.45;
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
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0778008, 0.11368, 0.145192, 0.204704, 0.282339, 0.406242, 0.611971, 0.956109, 1.52963", \
            "0.107798, 0.143539, 0.175015, 0.234601, 0.312461, 0.436516, 0.643081, 0.987226, 1.56076", \
            "0.135083, 0.171351, 0.202799, 0.262345, 0.340182, 0.464276, 0.670962, 1.01512, 1.58866", \
            "0.178354, 0.217638, 0.249779, 0.309461, 0.387217, 0.511312, 0.718018, 1.06215, 1.63568", \
            "0.242222, 0.287744, 0.321653, 0.382595, 0.460713, 0.584818, 0.791454, 1.1356, 1.7091", \
            "0.331956, 0.389244, 0.427028, 0.490106, 0.568833, 0.692869, 0.899352, 1.2435, 1.81696", \
            "0.457015, 0.531732, 0.577157, 0.644559, 0.724023, 0.847775, 1.05385, 1.39776, 1.9712" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256648, 0.065926, 0.106142, 0.182903, 0.286948, 0.460081, 0.755138, 1.25118, 2.07902", \
            "0.0256935, 0.0658277, 0.105965, 0.182692, 0.286751, 0.460097, 0.754821, 1.2512, 2.07898", \
            "0.0274491, 0.0662819, 0.106006, 0.182545, 0.286572, 0.460046, 0.754819, 1.25114, 2.07896", \
            "0.032494, 0.0698749, 0.108153, 0.183255, 0.286676, 0.459983, 0.755086, 1.2513, 2.07901", \
            "0.0420651, 0.0778998, 0.114173, 0.186794, 0.288557, 0.460641, 0.755195, 1.2513, 2.07904", \
            "0.0586013, 0.0945453, 0.126772, 0.193892, 0.29207, 0.461947, 0.755597, 1.25153, 2.0791", \
            "0.0835674, 0.123467, 0.150638, 0.207691, 0.298424, 0.464222, 0.756058, 1.25173, 2.0794" \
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
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.103538, 0.149953, 0.182491, 0.236186, 0.299989, 0.402602, 0.573973, 0.861025, 1.33948", \
            "0.132358, 0.178171, 0.210594, 0.264299, 0.328355, 0.431408, 0.603868, 0.890922, 1.36939", \
            "0.163023, 0.208072, 0.240313, 0.293876, 0.357879, 0.460865, 0.633084, 0.920159, 1.3986", \
            "0.219678, 0.266653, 0.298857, 0.352146, 0.416044, 0.518986, 0.691147, 0.978198, 1.45662", \
            "0.31779, 0.368988, 0.402462, 0.456553, 0.520605, 0.623528, 0.795633, 1.08265, 1.56105", \
            "0.4903, 0.546805, 0.58181, 0.636947, 0.701174, 0.804041, 0.976152, 1.26322, 1.74158", \
            "0.799195, 0.861265, 0.897923, 0.954116, 1.01845, 1.121, 1.29279, 1.57982, 2.05839" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378094, 0.0732421, 0.10191, 0.153742, 0.22972, 0.363338, 0.596707, 0.988414, 1.64157", \
            "0.037338, 0.072799, 0.101516, 0.153461, 0.229577, 0.363277, 0.596616, 0.988323, 1.64152", \
            "0.0378225, 0.0723267, 0.101086, 0.153157, 0.229396, 0.363189, 0.596652, 0.988341, 1.64152", \
            "0.043169, 0.0746108, 0.101807, 0.153025, 0.229207, 0.363124, 0.596706, 0.988464, 1.64152", \
            "0.0518108, 0.0810957, 0.106548, 0.155711, 0.230452, 0.363571, 0.596717, 0.988432, 1.64162", \
            "0.0637451, 0.089931, 0.113081, 0.159551, 0.232532, 0.364593, 0.597222, 0.988788, 1.64169", \
            "0.0778468, 0.100591, 0.121048, 0.164185, 0.235006, 0.365358, 0.597515, 0.989185, 1.64218" \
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
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0831203, 0.119211, 0.150758, 0.210296, 0.287973, 0.411712, 0.617868, 0.961977, 1.53546", \
            "0.115304, 0.151056, 0.182549, 0.242132, 0.319977, 0.443993, 0.650573, 0.994658, 1.5681", \
            "0.13145, 0.167138, 0.19859, 0.258136, 0.335932, 0.459835, 0.666277, 1.01037, 1.58381", \
            "0.146373, 0.182425, 0.213844, 0.273356, 0.351146, 0.475205, 0.681806, 1.02587, 1.59931", \
            "0.19381, 0.233332, 0.265518, 0.325172, 0.40287, 0.526926, 0.73358, 1.07765, 1.6511", \
            "0.261316, 0.308527, 0.342443, 0.403282, 0.481505, 0.605753, 0.812317, 1.15639, 1.72981", \
            "0.354774, 0.416249, 0.454822, 0.517754, 0.596236, 0.720275, 0.927078, 1.27143, 1.8448", \
            "0.486665, 0.567365, 0.614855, 0.682462, 0.761412, 0.884831, 1.09091, 1.43505, 2.009" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257747, 0.0660479, 0.106232, 0.183023, 0.287012, 0.460315, 0.754927, 1.25127, 2.07906", \
            "0.0256208, 0.0658163, 0.105977, 0.182719, 0.286751, 0.46016, 0.755185, 1.25128, 2.07903", \
            "0.0260775, 0.0658219, 0.1059, 0.182591, 0.286643, 0.460074, 0.75508, 1.25117, 2.07897", \
            "0.0275885, 0.0661717, 0.105938, 0.182507, 0.28657, 0.45999, 0.755073, 1.25117, 2.07899", \
            "0.0339362, 0.0704147, 0.108483, 0.183408, 0.286625, 0.459946, 0.755029, 1.25127, 2.079", \
            "0.0461312, 0.0800979, 0.115215, 0.187356, 0.289051, 0.461041, 0.755378, 1.25127, 2.07901", \
            "0.0658273, 0.100684, 0.130431, 0.195059, 0.292491, 0.462568, 0.756465, 1.25216, 2.07931", \
            "0.0948257, 0.134378, 0.158323, 0.210848, 0.299161, 0.464389, 0.756578, 1.25289, 2.08041" \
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
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105511, 0.152171, 0.18473, 0.238448, 0.302241, 0.404695, 0.576429, 0.863428, 1.34184", \
            "0.137715, 0.183378, 0.215767, 0.269413, 0.333377, 0.436315, 0.608559, 0.895562, 1.37394", \
            "0.175363, 0.219965, 0.252108, 0.305587, 0.369536, 0.472486, 0.644662, 0.931659, 1.41005", \
            "0.248031, 0.293828, 0.325636, 0.378789, 0.442648, 0.545567, 0.717684, 1.0047, 1.48311", \
            "0.374962, 0.425167, 0.458004, 0.511603, 0.575613, 0.678412, 0.850473, 1.1375, 1.61589", \
            "0.599426, 0.655298, 0.689281, 0.743454, 0.807201, 0.910197, 1.08272, 1.3697, 1.84805", \
            "1.00557, 1.06709, 1.10241, 1.15712, 1.22072, 1.32284, 1.49472, 1.78214, 2.26115" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0380829, 0.0734369, 0.102075, 0.153826, 0.229863, 0.363352, 0.596709, 0.988373, 1.64164", \
            "0.0372333, 0.0727172, 0.10146, 0.153406, 0.229558, 0.363248, 0.596694, 0.988465, 1.64157", \
            "0.0369668, 0.0720188, 0.100868, 0.152996, 0.22925, 0.363165, 0.596676, 0.988426, 1.6416", \
            "0.0430524, 0.0735689, 0.101012, 0.152709, 0.229103, 0.363092, 0.596606, 0.988432, 1.6416", \
            "0.0538086, 0.0804983, 0.10567, 0.155244, 0.23031, 0.363536, 0.596721, 0.988461, 1.64161", \
            "0.067927, 0.0899681, 0.111882, 0.158412, 0.23229, 0.365151, 0.597988, 0.989183, 1.64161", \
            "0.0833816, 0.101154, 0.119624, 0.162303, 0.233883, 0.365279, 0.598308, 0.990363, 1.64304" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113133, 0.0114256, 0.0114595, 0.0115032, 0.011519, 0.0115578, 0.0117254, 0.0116408, 0.011745", \
            "0.0111963, 0.0112923, 0.0113417, 0.0113867, 0.0114299, 0.0114336, 0.0114707, 0.0114888, 0.0115073", \
            "0.0112481, 0.0113302, 0.0113803, 0.0114283, 0.0114576, 0.0114619, 0.0114117, 0.0113969, 0.0114113", \
            "0.0115402, 0.0115889, 0.0116311, 0.0116789, 0.011715, 0.0117348, 0.0117724, 0.011747, 0.0117592", \
            "0.012296, 0.0122793, 0.0123008, 0.0123347, 0.0123635, 0.0123864, 0.0124162, 0.0124386, 0.0124503", \
            "0.0139218, 0.0137875, 0.013767, 0.0137628, 0.0137704, 0.013786, 0.0138098, 0.0138205, 0.0138349", \
            "0.0171186, 0.0167858, 0.0166925, 0.0166162, 0.0165776, 0.0165556, 0.0165548, 0.0165637, 0.0165656" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214444, 0.021433, 0.0214825, 0.0214849, 0.0215131, 0.0215611, 0.02154, 0.0216292, 0.0215888", \
            "0.0216564, 0.0216454, 0.0216761, 0.021716, 0.0217377, 0.0217791, 0.0217518, 0.0217872, 0.0217904", \
            "0.0223732, 0.0223341, 0.0223618, 0.0224032, 0.02243, 0.0224351, 0.022463, 0.0225036, 0.0225077", \
            "0.0242534, 0.0241489, 0.0241551, 0.0241843, 0.0242102, 0.0242396, 0.0242225, 0.0242397, 0.0242647", \
            "0.0280806, 0.0278689, 0.0278402, 0.027843, 0.0278617, 0.0278776, 0.0279041, 0.0279344, 0.0279523", \
            "0.0353633, 0.0350097, 0.034926, 0.0348762, 0.0348657, 0.0348681, 0.0348798, 0.0348653, 0.0348862", \
            "0.0487654, 0.048241, 0.0480838, 0.0479529, 0.0478857, 0.0478489, 0.0478106, 0.0478019, 0.0478735" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124482, 0.0125638, 0.01262, 0.0126502, 0.0126826, 0.0126889, 0.012857, 0.0128036, 0.0128645", \
            "0.0122552, 0.0123545, 0.0124107, 0.0124665, 0.012517, 0.0125479, 0.0125724, 0.0125376, 0.0125633", \
            "0.0122269, 0.0123155, 0.0123714, 0.0124284, 0.0124602, 0.0124391, 0.0125171, 0.0124622, 0.0124769", \
            "0.012254, 0.0123322, 0.0123865, 0.0124443, 0.0124712, 0.012462, 0.0125049, 0.0124085, 0.0124313", \
            "0.0125343, 0.0125686, 0.0126116, 0.012667, 0.0127085, 0.0127489, 0.0127841, 0.0127619, 0.0127744", \
            "0.0133495, 0.0133035, 0.0133214, 0.0133574, 0.0133921, 0.0134269, 0.0134542, 0.0134741, 0.0134919", \
            "0.0151864, 0.0149995, 0.0149666, 0.0149569, 0.014964, 0.0149824, 0.014999, 0.0150349, 0.0150589", \
            "0.0188689, 0.0184399, 0.0183198, 0.0182218, 0.0181693, 0.0181414, 0.0181292, 0.0181381, 0.0181724" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210552, 0.0210691, 0.0210897, 0.021116, 0.0210942, 0.0211306, 0.0210823, 0.0211568, 0.0211059", \
            "0.021172, 0.0211509, 0.0211794, 0.0212146, 0.0212312, 0.0212311, 0.0212072, 0.0212448, 0.0212333", \
            "0.022088, 0.0220371, 0.0220601, 0.0220983, 0.0221181, 0.022137, 0.0221507, 0.0221676, 0.0221736", \
            "0.0246476, 0.0245203, 0.0245194, 0.0245437, 0.0245656, 0.0245781, 0.0246074, 0.0246256, 0.0246284", \
            "0.0297705, 0.0295076, 0.0294595, 0.0294362, 0.029443, 0.0294595, 0.0295177, 0.0295011, 0.0295145", \
            "0.0392473, 0.0388163, 0.0387008, 0.0386184, 0.0385731, 0.03855, 0.0385025, 0.0385714, 0.0385864", \
            "0.0565603, 0.0559454, 0.0557457, 0.0555705, 0.0554624, 0.0553721, 0.0553201, 0.055337, 0.0553202" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00240544;
      rise_capacitance : 0.00238323;
      rise_capacitance_range (0.00228518, 0.00248399);
      fall_capacitance : 0.00242766;
      fall_capacitance_range (0.0023073, 0.00258739);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00169416, -0.00172123, -0.0017309, -0.00174004, -0.00174825, -0.00175479, -0.00175877" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00172263, 0.00170393, 0.00170203, 0.00170072, 0.00170016, 0.00169974, 0.00169954" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00146344, -0.00154325, -0.00156234, -0.00157927, -0.00159433, -0.00160786, -0.00162008" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181236, 0.00179916, 0.00179888, 0.00179881, 0.00179885, 0.00179874, 0.00179866" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00234791;
      rise_capacitance : 0.00235058;
      rise_capacitance_range (0.00196142, 0.00304972);
      fall_capacitance : 0.00234525;
      fall_capacitance_range (0.00187459, 0.00306216);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00200092, -0.00203156, -0.00204063, -0.00204739, -0.00205028, -0.00204892, -0.0020436" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00220383, 0.00220611, 0.00220671, 0.00220772, 0.0022094, 0.00221232, 0.00221724" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000341829, -0.000340477, -0.000340181, -0.000339711, -0.000339016, -0.000337848, -0.000335869" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000419582, 0.000420567, 0.000421558, 0.000422108, 0.00042305, 0.000424641, 0.000427067" \
          );
        }
      }
    }
  }
}
