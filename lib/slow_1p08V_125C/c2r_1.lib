/* written by python -m plmuller.views c2r_1 */
library (plmuller_c2r_1_slow_1p08V_125C) {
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
  power_lut_template (POWER_7x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2r_1) {
    area : 25.4016;
    cell_footprint : "c2r";
    cell_leakage_power : 570.342;
    leakage_power () {
      value : 493.192;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 506.089;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 496.755;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 547.792;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 721.73;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 496.956;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 552.056;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 777.88;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 538.558;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 572.407;
      when : "A&B&RESET_B&Q";
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, \
               L L H : - : L, \
               H H H : - : H, \
               L H H : - : N, \
               H L H : - : N";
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
        sdf_cond : "B == 1'b1 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&RESET_B";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.288693, 0.360901, 0.41752, 0.490208, 0.605667, 0.796292, 1.1138, 1.6412", \
            "0.317673, 0.389797, 0.446376, 0.519067, 0.634878, 0.82597, 1.14279, 1.66915", \
            "0.346873, 0.418943, 0.475456, 0.548111, 0.663946, 0.855163, 1.17215, 1.69927", \
            "0.406193, 0.478073, 0.534486, 0.607082, 0.722975, 0.914338, 1.23161, 1.75924", \
            "0.519167, 0.592531, 0.649164, 0.721848, 0.8378, 1.02929, 1.34671, 1.87443", \
            "0.698358, 0.779276, 0.838413, 0.912288, 1.02874, 1.22011, 1.53731, 2.06515", \
            "0.956107, 1.05219, 1.11714, 1.1941, 1.31166, 1.50299, 1.81997, 2.34742" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.079946, 0.142786, 0.206745, 0.299188, 0.456792, 0.7257, 1.17695, 1.93075", \
            "0.0799007, 0.142728, 0.206682, 0.299106, 0.456723, 0.725517, 1.17694, 1.93095", \
            "0.0799104, 0.142746, 0.20669, 0.299106, 0.456709, 0.725484, 1.17684, 1.93075", \
            "0.0799724, 0.142879, 0.206809, 0.299189, 0.456728, 0.725438, 1.17689, 1.93063", \
            "0.0853341, 0.145646, 0.208345, 0.299963, 0.457007, 0.725544, 1.17687, 1.9307", \
            "0.103316, 0.160541, 0.219816, 0.308071, 0.46172, 0.727665, 1.17751, 1.93066", \
            "0.135748, 0.191507, 0.244986, 0.326448, 0.47344, 0.734317, 1.18136, 1.93301" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&RESET_B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.27334, 0.332449, 0.374757, 0.425633, 0.502141, 0.624071, 0.82416, 1.15533", \
            "0.30224, 0.361301, 0.403641, 0.454538, 0.531341, 0.653618, 0.853323, 1.18375", \
            "0.329157, 0.388109, 0.430443, 0.481368, 0.558211, 0.680525, 0.880341, 1.2112", \
            "0.383343, 0.442168, 0.484534, 0.535529, 0.612465, 0.734897, 0.934868, 1.26601", \
            "0.485067, 0.545966, 0.588928, 0.640253, 0.71742, 0.840004, 1.04006, 1.37132", \
            "0.639505, 0.708072, 0.754646, 0.808697, 0.887886, 1.01152, 1.21172, 1.54265", \
            "0.851473, 0.933604, 0.986917, 1.04617, 1.12959, 1.25573, 1.45681, 1.7879" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07137, 0.111616, 0.149025, 0.201256, 0.289927, 0.443, 0.703914, 1.14392", \
            "0.0713211, 0.111549, 0.148935, 0.201154, 0.289817, 0.442898, 0.703933, 1.14397", \
            "0.0713787, 0.111586, 0.148939, 0.201159, 0.289822, 0.442856, 0.703749, 1.14394", \
            "0.0715327, 0.111808, 0.149091, 0.201224, 0.289819, 0.442837, 0.703873, 1.14388", \
            "0.0778502, 0.115957, 0.151932, 0.202981, 0.290751, 0.443247, 0.703966, 1.14382", \
            "0.0954659, 0.132765, 0.167065, 0.215773, 0.300334, 0.449058, 0.706523, 1.14454", \
            "0.126148, 0.163947, 0.195901, 0.241005, 0.32024, 0.463042, 0.715392, 1.14943" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&RESET_B";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.285324, 0.357572, 0.41419, 0.486829, 0.602262, 0.792792, 1.11025, 1.63745", \
            "0.312257, 0.384385, 0.440943, 0.51359, 0.629309, 0.82028, 1.1368, 1.66337", \
            "0.341398, 0.413448, 0.469923, 0.542518, 0.658292, 0.849384, 1.16623, 1.69324", \
            "0.402446, 0.474232, 0.530584, 0.603118, 0.718936, 0.910197, 1.22737, 1.75487", \
            "0.52273, 0.596103, 0.652587, 0.725108, 0.840894, 1.03223, 1.34951, 1.8771", \
            "0.705434, 0.788634, 0.847755, 0.921408, 1.0377, 1.22889, 1.54578, 2.07327", \
            "0.955408, 1.05787, 1.12441, 1.20132, 1.31815, 1.50885, 1.82569, 2.35318" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0799577, 0.142795, 0.206792, 0.299254, 0.45687, 0.7257, 1.17713, 1.93082", \
            "0.0799258, 0.142756, 0.206704, 0.299139, 0.45676, 0.725532, 1.17694, 1.93089", \
            "0.0799178, 0.142766, 0.206711, 0.299142, 0.456726, 0.72546, 1.17688, 1.93079", \
            "0.0799698, 0.14288, 0.206857, 0.299219, 0.456732, 0.725449, 1.17689, 1.93067", \
            "0.0873397, 0.146408, 0.208728, 0.300131, 0.457062, 0.72554, 1.17686, 1.93068", \
            "0.112314, 0.165843, 0.222849, 0.309944, 0.462785, 0.728218, 1.17767, 1.93066", \
            "0.150724, 0.205292, 0.254741, 0.332214, 0.476118, 0.73569, 1.1826, 1.934" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&RESET_B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.288, 0.34725, 0.389579, 0.440413, 0.516806, 0.638494, 0.838806, 1.16981", \
            "0.314346, 0.373458, 0.415813, 0.466687, 0.543406, 0.665525, 0.864947, 1.19535", \
            "0.342701, 0.401655, 0.443981, 0.494879, 0.571656, 0.693873, 0.893531, 1.22427", \
            "0.402669, 0.461401, 0.503725, 0.554688, 0.63158, 0.753942, 0.953813, 1.28489", \
            "0.519855, 0.58043, 0.623263, 0.674601, 0.75183, 0.874483, 1.07459, 1.40586", \
            "0.691902, 0.76274, 0.809574, 0.863481, 0.942461, 1.06619, 1.26637, 1.59746", \
            "0.913618, 1.00202, 1.05768, 1.1178, 1.201, 1.32632, 1.5269, 1.85819" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0714664, 0.111597, 0.148988, 0.201295, 0.289992, 0.443076, 0.704123, 1.14421", \
            "0.0713344, 0.111559, 0.14895, 0.20119, 0.289889, 0.442935, 0.703909, 1.14395", \
            "0.0713246, 0.11159, 0.148974, 0.201182, 0.289841, 0.442831, 0.703942, 1.14385", \
            "0.0715376, 0.111833, 0.149109, 0.201253, 0.289863, 0.442824, 0.703746, 1.14379", \
            "0.078557, 0.115734, 0.15163, 0.202788, 0.290694, 0.443256, 0.703878, 1.14388", \
            "0.103993, 0.138376, 0.170513, 0.217647, 0.301266, 0.449577, 0.706844, 1.14465", \
            "0.142354, 0.179372, 0.208337, 0.249576, 0.32488, 0.464929, 0.716114, 1.15047" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.293084, 0.365357, 0.421943, 0.494471, 0.609564, 0.799647, 1.11652, 1.64348", \
            "0.324442, 0.396595, 0.45317, 0.525783, 0.641367, 0.832054, 1.14812, 1.67335", \
            "0.35029, 0.422365, 0.478841, 0.551405, 0.667079, 0.857995, 1.1747, 1.70161", \
            "0.395338, 0.467112, 0.52348, 0.596019, 0.711805, 0.902969, 1.21998, 1.74736", \
            "0.470819, 0.544584, 0.6016, 0.674325, 0.7902, 0.981504, 1.29869, 1.82612", \
            "0.586965, 0.665385, 0.72426, 0.798272, 0.914951, 1.10683, 1.42399, 1.95148", \
            "0.750307, 0.839439, 0.902804, 0.979572, 1.09768, 1.28973, 1.6071, 2.13498" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.079882, 0.142689, 0.206708, 0.299163, 0.456777, 0.725521, 1.1769, 1.93085", \
            "0.0799197, 0.142742, 0.206683, 0.29913, 0.456727, 0.725499, 1.17696, 1.9308", \
            "0.0798762, 0.142719, 0.206737, 0.299175, 0.456738, 0.725534, 1.17691, 1.93077", \
            "0.080054, 0.142962, 0.206898, 0.299261, 0.456783, 0.725525, 1.17688, 1.93078", \
            "0.0845658, 0.146307, 0.209147, 0.300571, 0.45723, 0.725613, 1.17694, 1.93068", \
            "0.094896, 0.155763, 0.217164, 0.306705, 0.461618, 0.728117, 1.17803, 1.93086", \
            "0.118719, 0.17843, 0.236503, 0.321838, 0.471673, 0.733813, 1.18137, 1.93327" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "(!A&B) | (A&!B)";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.172358, 0.21874, 0.254329, 0.299978, 0.372328, 0.491801, 0.691116, 1.02207", \
            "0.206938, 0.253613, 0.289397, 0.335095, 0.407742, 0.527522, 0.725916, 1.05598", \
            "0.242436, 0.289094, 0.325036, 0.370849, 0.443595, 0.56351, 0.762301, 1.09293", \
            "0.314456, 0.361326, 0.397412, 0.443365, 0.516213, 0.636223, 0.835021, 1.16559", \
            "0.437994, 0.489819, 0.527189, 0.573691, 0.646615, 0.766568, 0.965466, 1.29631", \
            "0.612673, 0.675981, 0.717953, 0.767216, 0.841657, 0.961884, 1.16047, 1.4907", \
            "0.848821, 0.929901, 0.980628, 1.03612, 1.11463, 1.23641, 1.43509, 1.7652" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0490624, 0.086992, 0.124732, 0.17872, 0.270601, 0.427696, 0.692173, 1.13409", \
            "0.0490813, 0.0869058, 0.124621, 0.178639, 0.270564, 0.42768, 0.692225, 1.13387", \
            "0.049196, 0.0869723, 0.124604, 0.178573, 0.27053, 0.427597, 0.692221, 1.13401", \
            "0.0502802, 0.0873409, 0.124742, 0.178566, 0.270485, 0.427617, 0.692202, 1.1338", \
            "0.0628559, 0.0955175, 0.130165, 0.181707, 0.271847, 0.427938, 0.692208, 1.13393", \
            "0.086338, 0.117199, 0.148211, 0.195424, 0.280681, 0.432419, 0.693854, 1.13448", \
            "0.120533, 0.153377, 0.181523, 0.223259, 0.300778, 0.444897, 0.700489, 1.13804" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "A&B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177337, 0.222372, 0.257485, 0.302919, 0.375356, 0.495314, 0.695475, 1.02783", \
            "0.21169, 0.256905, 0.292213, 0.337727, 0.410495, 0.530773, 0.730059, 1.06136", \
            "0.24706, 0.292217, 0.327654, 0.373288, 0.446168, 0.566599, 0.766271, 1.09824", \
            "0.319072, 0.364319, 0.399897, 0.445667, 0.518705, 0.639265, 0.839003, 1.17094", \
            "0.444791, 0.494056, 0.530574, 0.576701, 0.649724, 0.770227, 0.970144, 1.30247", \
            "0.623591, 0.682924, 0.723213, 0.771416, 0.845422, 0.965972, 1.16545, 1.49722", \
            "0.866839, 0.942196, 0.989986, 1.04317, 1.12004, 1.24137, 1.44083, 1.7724" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0478879, 0.0875167, 0.127531, 0.184863, 0.280914, 0.441239, 0.707228, 1.14955", \
            "0.0478817, 0.0874631, 0.127453, 0.184793, 0.280879, 0.441234, 0.707179, 1.14975", \
            "0.0480274, 0.0875394, 0.127458, 0.184781, 0.280856, 0.441183, 0.707156, 1.14959", \
            "0.0487362, 0.0877382, 0.127508, 0.184689, 0.280707, 0.441087, 0.70705, 1.14972", \
            "0.0603833, 0.0950471, 0.132084, 0.187157, 0.281652, 0.441162, 0.707006, 1.14958", \
            "0.0840554, 0.116145, 0.149427, 0.20036, 0.290253, 0.445339, 0.708606, 1.15009", \
            "0.121291, 0.153709, 0.183125, 0.22834, 0.311696, 0.460892, 0.718479, 1.15525" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00614202, 0.00630173, 0.00642104, 0.00651977, 0.0066098, 0.00668145, 0.00677365, 0.00682262", \
            "0.00601756, 0.00617649, 0.00629364, 0.00639528, 0.00648223, 0.00653865, 0.00656643, 0.00656874", \
            "0.00596808, 0.00612155, 0.00623039, 0.0063276, 0.00641591, 0.00648125, 0.00651495, 0.00656003", \
            "0.00591241, 0.00603609, 0.0061284, 0.0062172, 0.00630987, 0.00639345, 0.0064742, 0.00658689", \
            "0.00585761, 0.00593622, 0.00601212, 0.00609304, 0.00618522, 0.00627518, 0.00633545, 0.00635872", \
            "0.00597308, 0.00596654, 0.00601003, 0.00606848, 0.0061469, 0.00623871, 0.00633617, 0.00644022", \
            "0.00647093, 0.00632567, 0.00631862, 0.00633917, 0.00638681, 0.00645779, 0.00654757, 0.00665939" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00963642, 0.00983318, 0.00993197, 0.00999366, 0.0100315, 0.0100461, 0.0100325, 0.0100473", \
            "0.00959563, 0.00978856, 0.00989381, 0.00996129, 0.010004, 0.0100317, 0.0100366, 0.0100479", \
            "0.00955926, 0.00973871, 0.00984305, 0.00991575, 0.00996702, 0.0100036, 0.0100354, 0.0100452", \
            "0.00950438, 0.0096511, 0.00975231, 0.00983421, 0.00990183, 0.00995656, 0.0100035, 0.0100338", \
            "0.00947063, 0.00956399, 0.00965405, 0.00974029, 0.00982593, 0.0099069, 0.00998471, 0.0100485", \
            "0.00961729, 0.00960727, 0.00966409, 0.0097346, 0.00982014, 0.0099155, 0.0100191, 0.0101121", \
            "0.0101485, 0.00997576, 0.00997322, 0.0100055, 0.0100667, 0.0101567, 0.0102717, 0.0103919" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00662101, 0.00677995, 0.00689655, 0.00698673, 0.00705901, 0.00709912, 0.00714614, 0.00715792", \
            "0.00651611, 0.00667392, 0.00678718, 0.00688157, 0.00695477, 0.00699087, 0.0069953, 0.00699369", \
            "0.00645614, 0.00660635, 0.00670902, 0.00679802, 0.00687473, 0.00692267, 0.00694253, 0.00695042", \
            "0.00638905, 0.00650145, 0.00658511, 0.00666493, 0.00674806, 0.006823, 0.00688881, 0.00697835", \
            "0.00636508, 0.00641724, 0.00648093, 0.00655135, 0.00663346, 0.00671445, 0.00676411, 0.00677286", \
            "0.00657343, 0.00652456, 0.00655228, 0.0065983, 0.00666609, 0.00674934, 0.00683481, 0.00692025", \
            "0.00721989, 0.00701016, 0.00698118, 0.00698616, 0.00701929, 0.00707849, 0.00715658, 0.00725173" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00955486, 0.0097596, 0.00985819, 0.00990863, 0.00992114, 0.00990984, 0.00988994, 0.0098896", \
            "0.00943172, 0.00962922, 0.00973437, 0.00979366, 0.00981944, 0.00982468, 0.00981657, 0.00980998", \
            "0.00935605, 0.00953623, 0.00963745, 0.00970253, 0.00973875, 0.00975379, 0.00975853, 0.00975025", \
            "0.00926883, 0.00940429, 0.00949658, 0.0095703, 0.0096269, 0.00966414, 0.00968769, 0.0096973", \
            "0.00920032, 0.00927031, 0.00935125, 0.00943192, 0.00951273, 0.00958483, 0.00964281, 0.00968215", \
            "0.00938939, 0.00932657, 0.0093645, 0.00942289, 0.00949886, 0.00958563, 0.00967358, 0.00974969", \
            "0.0100396, 0.0097849, 0.00975073, 0.00976088, 0.00980471, 0.00987762, 0.00997159, 0.0100667" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00668027, 0.00684089, 0.00695578, 0.00703302, 0.00706767, 0.00705162, 0.0070365, 0.00700425", \
            "0.00659965, 0.00675895, 0.00687374, 0.00696168, 0.00701106, 0.00700287, 0.00695889, 0.00689834", \
            "0.00656712, 0.00671914, 0.00682204, 0.00690491, 0.00696191, 0.0069713, 0.00694521, 0.00687667", \
            "0.00652314, 0.00663011, 0.00671422, 0.00679311, 0.00686646, 0.00691699, 0.00694247, 0.00698561", \
            "0.00643316, 0.00652463, 0.00660691, 0.00668968, 0.0067767, 0.00685056, 0.00687609, 0.00685248", \
            "0.00651879, 0.00656531, 0.00663031, 0.00670304, 0.00679022, 0.00687997, 0.00695997, 0.00702363", \
            "0.00700809, 0.00695103, 0.00697801, 0.0070246, 0.00709385, 0.00717898, 0.0072716, 0.00736916" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010413, 0.0106134, 0.0106134, 0.0105968, 0.0105892, 0.0105783, 0.0105807, 0.0106358", \
            "0.0102868, 0.0105182, 0.01056, 0.0105592, 0.0105405, 0.010522, 0.0105052, 0.0104775", \
            "0.0102124, 0.0104251, 0.0104931, 0.0105183, 0.0105186, 0.01051, 0.0105035, 0.0104722", \
            "0.0101087, 0.0103025, 0.0103972, 0.0104602, 0.0104984, 0.0105142, 0.0105246, 0.0105441", \
            "0.0101315, 0.0102699, 0.0103664, 0.0104502, 0.0105254, 0.010585, 0.0106389, 0.0107037", \
            "0.0104361, 0.0104692, 0.0105387, 0.0106161, 0.0107039, 0.0107924, 0.0108742, 0.0109445", \
            "0.011278, 0.0111419, 0.0111557, 0.0111997, 0.0112707, 0.0113642, 0.0114714, 0.0115759" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00320061;
      rise_capacitance : 0.00318518;
      rise_capacitance_range (0.00297753, 0.0034102);
      fall_capacitance : 0.00321605;
      fall_capacitance_range (0.00304561, 0.00343671);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00170433, -0.00174254, -0.00174654, -0.00174909, -0.0017504, -0.00175111, -0.00175168" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00170361, 0.00173416, 0.00173725, 0.00173886, 0.00173994, 0.00174054, 0.00174097" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00169508, -0.00169725, -0.00169741, -0.00169743, -0.00169708, -0.00169597, -0.00169438" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00168327, 0.00169322, 0.0016932, 0.00169262, 0.001692, 0.00169158, 0.00169094" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00134958, -0.00139411, -0.00139974, -0.00140181, -0.0013991, -0.00138757, -0.0013641" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00184396, 0.00187605, 0.0018812, 0.00188652, 0.00189543, 0.00191124, 0.00193846" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00147007, -0.00157635, -0.00159789, -0.00161604, -0.00163092, -0.00164357, -0.00165478" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00195215, 0.00195917, 0.00195739, 0.00195763, 0.00195804, 0.00195917, 0.00196076" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00303692;
      rise_capacitance : 0.00302065;
      rise_capacitance_range (0.00279889, 0.00330101);
      fall_capacitance : 0.00305318;
      fall_capacitance_range (0.00286475, 0.00341611);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0013018, -0.00132882, -0.00133115, -0.00133234, -0.00133238, -0.00133157, -0.00132972" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00139103, 0.00141441, 0.00141709, 0.00141866, 0.00142008, 0.00142159, 0.00142386" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00116974, -0.00117104, -0.0011709, -0.00117057, -0.00116992, -0.00116882, -0.00116698" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00138673, 0.00137912, 0.00137737, 0.00137597, 0.00137494, 0.00137466, 0.00137546" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000949328, -0.000983728, -0.000988249, -0.000988718, -0.000982834, -0.000968423, -0.000940691" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.001339, 0.00136394, 0.00136915, 0.00137563, 0.00138737, 0.00140872, 0.00144444" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000984833, -0.00103405, -0.00104254, -0.00104906, -0.00105398, -0.00105775, -0.00106055" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00141674, 0.00142234, 0.0014215, 0.00142148, 0.00142139, 0.00142127, 0.0014211" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00268702;
      rise_capacitance : 0.00271675;
      rise_capacitance_range (0.00263981, 0.00278521);
      fall_capacitance : 0.00265729;
      fall_capacitance_range (0.00257912, 0.00273884);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000974627, -0.000998748, -0.00100117, -0.00100262, -0.0010034, -0.00100388, -0.00100409" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00101254, 0.00100623, 0.00100491, 0.00100459, 0.0010056, 0.00100848, 0.00101358" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000859368, -0.00088162, -0.000883137, -0.000882935, -0.000880706, -0.000876606, -0.000870907" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000989282, 0.0010033, 0.00100421, 0.00100547, 0.00100747, 0.00101095, 0.0010159" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00087537, -0.000898448, -0.00090092, -0.000902468, -0.00090321, -0.000903576, -0.000903917" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00097614, 0.000989574, 0.000989775, 0.000989255, 0.00098846, 0.000987626, 0.000986717" \
          );
        }
      }
    }
  }
}
