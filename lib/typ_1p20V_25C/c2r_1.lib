/* written by python -m plmuller.views c2r_1 */
library (plmuller_c2r_1_typ_1p20V_25C) {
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
    cell_leakage_power : 132.009;
    leakage_power () {
      value : 125.467;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 133.389;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 115.212;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 134.577;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 162.137;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 115.867;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 141.307;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 152.232;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 109.743;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 130.155;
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
            "0.166378, 0.211508, 0.247249, 0.293397, 0.367155, 0.488794, 0.690564, 1.02743", \
            "0.19347, 0.238523, 0.274202, 0.320329, 0.394112, 0.516049, 0.718306, 1.05465", \
            "0.220758, 0.265678, 0.301295, 0.347391, 0.421202, 0.543242, 0.745657, 1.08239", \
            "0.272509, 0.318123, 0.353839, 0.399987, 0.473856, 0.59599, 0.798485, 1.13521", \
            "0.354663, 0.403858, 0.440679, 0.487324, 0.561412, 0.683439, 0.885953, 1.22289", \
            "0.471632, 0.527971, 0.567336, 0.615167, 0.68951, 0.811516, 1.01395, 1.3506", \
            "0.630751, 0.698307, 0.743443, 0.794692, 0.870519, 0.992513, 1.19443, 1.5309" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0475614, 0.0883376, 0.130037, 0.190252, 0.292554, 0.466752, 0.759011, 1.24669", \
            "0.0474804, 0.0883823, 0.130056, 0.190202, 0.292509, 0.46669, 0.758884, 1.24669", \
            "0.0473993, 0.0884586, 0.130116, 0.190244, 0.292498, 0.466655, 0.758912, 1.24659", \
            "0.0501905, 0.0897903, 0.130869, 0.190612, 0.292662, 0.466722, 0.758847, 1.24665", \
            "0.0589452, 0.0969373, 0.13618, 0.194311, 0.294717, 0.467574, 0.759064, 1.2466", \
            "0.0746502, 0.111668, 0.147775, 0.202486, 0.29975, 0.470469, 0.760807, 1.24757", \
            "0.0966038, 0.136798, 0.17012, 0.219693, 0.310683, 0.476119, 0.763591, 1.24962" \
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
            "0.168481, 0.205286, 0.231363, 0.262509, 0.30919, 0.382833, 0.502546, 0.701714", \
            "0.193623, 0.230336, 0.256436, 0.287608, 0.334303, 0.408169, 0.528352, 0.727017", \
            "0.218242, 0.254865, 0.280971, 0.312176, 0.358913, 0.432832, 0.55307, 0.752007", \
            "0.26556, 0.302903, 0.329208, 0.360567, 0.407436, 0.481453, 0.601754, 0.800647", \
            "0.33954, 0.380507, 0.408545, 0.441196, 0.489048, 0.563621, 0.683966, 0.88282", \
            "0.443121, 0.490329, 0.521537, 0.556627, 0.606515, 0.682361, 0.803323, 1.00238", \
            "0.578989, 0.635687, 0.672468, 0.712161, 0.766019, 0.844557, 0.966705, 1.1659" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432425, 0.0682592, 0.0911194, 0.122856, 0.17644, 0.268848, 0.426559, 0.692708", \
            "0.0432679, 0.0682615, 0.0910813, 0.122838, 0.176369, 0.268796, 0.426483, 0.692742", \
            "0.0432402, 0.06835, 0.0912003, 0.122871, 0.1764, 0.268792, 0.426429, 0.692582", \
            "0.0458948, 0.0699064, 0.0921107, 0.123461, 0.176713, 0.268956, 0.426441, 0.692618", \
            "0.0540412, 0.0778759, 0.0993348, 0.129444, 0.181135, 0.271558, 0.42768, 0.692961", \
            "0.0684189, 0.092405, 0.112795, 0.141217, 0.190517, 0.27828, 0.431911, 0.695338", \
            "0.0891103, 0.115526, 0.135428, 0.161904, 0.207539, 0.290607, 0.439635, 0.699786" \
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
            "0.164595, 0.20974, 0.245485, 0.29161, 0.365308, 0.486858, 0.688564, 1.02564", \
            "0.191628, 0.236663, 0.272318, 0.318404, 0.392147, 0.51401, 0.716169, 1.05245", \
            "0.220489, 0.265355, 0.300932, 0.346986, 0.420755, 0.542735, 0.745071, 1.08169", \
            "0.277553, 0.322953, 0.358552, 0.404593, 0.478367, 0.600408, 0.802827, 1.13943", \
            "0.364602, 0.414494, 0.45118, 0.497686, 0.571721, 0.693569, 0.895895, 1.23266", \
            "0.482521, 0.541443, 0.581145, 0.628671, 0.702567, 0.824314, 1.02683, 1.36335", \
            "0.638707, 0.710006, 0.75692, 0.80866, 0.883936, 1.00515, 1.20665, 1.54302" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0475211, 0.0884048, 0.130085, 0.190269, 0.292585, 0.46678, 0.758981, 1.24682", \
            "0.0473889, 0.0883705, 0.130058, 0.190228, 0.292509, 0.46671, 0.758921, 1.24668", \
            "0.0473984, 0.0884649, 0.130127, 0.19026, 0.292509, 0.466667, 0.758908, 1.24661", \
            "0.0507745, 0.0899689, 0.130933, 0.190647, 0.292646, 0.466709, 0.758882, 1.24666", \
            "0.0630815, 0.0991303, 0.137448, 0.195071, 0.295151, 0.467799, 0.75904, 1.24666", \
            "0.0819536, 0.117755, 0.151648, 0.204562, 0.300704, 0.471204, 0.761405, 1.24807", \
            "0.10565, 0.146643, 0.178499, 0.225341, 0.313442, 0.477083, 0.764183, 1.25057" \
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
            "0.1777, 0.214636, 0.240748, 0.271871, 0.31851, 0.392011, 0.511745, 0.711003", \
            "0.203233, 0.239942, 0.266024, 0.297177, 0.343841, 0.417643, 0.5377, 0.736201", \
            "0.231336, 0.267908, 0.293974, 0.325157, 0.371866, 0.445731, 0.56591, 0.764697", \
            "0.288009, 0.325025, 0.351314, 0.38269, 0.429585, 0.503616, 0.623925, 0.82276", \
            "0.375067, 0.416787, 0.444833, 0.477395, 0.525201, 0.599759, 0.720168, 0.91925", \
            "0.48911, 0.539219, 0.571349, 0.606661, 0.656285, 0.731703, 0.85253, 1.05191", \
            "0.633551, 0.694635, 0.733843, 0.775095, 0.829478, 0.907461, 1.02869, 1.22741" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432609, 0.0682377, 0.0911544, 0.122891, 0.176471, 0.268915, 0.426578, 0.69289", \
            "0.0432149, 0.0682528, 0.0911215, 0.122844, 0.176416, 0.268824, 0.426465, 0.692718", \
            "0.0432158, 0.0683421, 0.0912102, 0.122889, 0.176421, 0.268747, 0.426477, 0.692726", \
            "0.0455474, 0.0695825, 0.0920036, 0.123397, 0.176706, 0.268922, 0.426534, 0.69267", \
            "0.057969, 0.0801355, 0.100633, 0.130115, 0.181381, 0.271679, 0.427696, 0.692831", \
            "0.0768575, 0.0999385, 0.118498, 0.14493, 0.192359, 0.279036, 0.432527, 0.695859", \
            "0.100804, 0.128063, 0.1471, 0.171425, 0.21376, 0.293476, 0.440431, 0.700088" \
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
            "0.170225, 0.215388, 0.251133, 0.297227, 0.370837, 0.492178, 0.693606, 1.03044", \
            "0.196143, 0.241207, 0.276876, 0.322965, 0.39667, 0.518496, 0.720652, 1.05711", \
            "0.216127, 0.261008, 0.296614, 0.342696, 0.416448, 0.538388, 0.740709, 1.0774", \
            "0.248677, 0.29461, 0.330446, 0.376598, 0.450405, 0.572445, 0.774841, 1.11148", \
            "0.297684, 0.345709, 0.382469, 0.429221, 0.50346, 0.625819, 0.828229, 1.16496", \
            "0.364875, 0.417838, 0.456568, 0.504441, 0.579142, 0.701505, 0.904157, 1.24109", \
            "0.44416, 0.507455, 0.551334, 0.602596, 0.679357, 0.802595, 1.00534, 1.34207" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0474612, 0.0883752, 0.130047, 0.190215, 0.292531, 0.466708, 0.758932, 1.24679", \
            "0.0475231, 0.0883267, 0.130033, 0.190246, 0.292531, 0.466683, 0.758878, 1.24673", \
            "0.0475565, 0.0884974, 0.130146, 0.190262, 0.29254, 0.466719, 0.758929, 1.24669", \
            "0.0497614, 0.0900916, 0.131204, 0.190792, 0.29272, 0.466721, 0.758942, 1.24671", \
            "0.0545778, 0.0944691, 0.134845, 0.193612, 0.294744, 0.467897, 0.759373, 1.24665", \
            "0.0655215, 0.10495, 0.143602, 0.200229, 0.298872, 0.470136, 0.760946, 1.24781", \
            "0.0881374, 0.128948, 0.164991, 0.217483, 0.311011, 0.47769, 0.764905, 1.24994" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111922, 0.140199, 0.161795, 0.189446, 0.233438, 0.305629, 0.425279, 0.625234", \
            "0.145169, 0.173408, 0.195144, 0.222868, 0.266903, 0.339418, 0.459471, 0.658845", \
            "0.179295, 0.207539, 0.229352, 0.25715, 0.301241, 0.373834, 0.493993, 0.693478", \
            "0.241311, 0.271221, 0.293421, 0.321337, 0.365446, 0.438031, 0.558254, 0.757958", \
            "0.331133, 0.366032, 0.390048, 0.419014, 0.463602, 0.536242, 0.656249, 0.855835", \
            "0.454719, 0.497436, 0.524969, 0.556195, 0.602049, 0.675022, 0.795096, 0.994603", \
            "0.625648, 0.678562, 0.711966, 0.747772, 0.796881, 0.871206, 0.991484, 1.19112" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030071, 0.0536036, 0.0779236, 0.112538, 0.170372, 0.267098, 0.427956, 0.695912", \
            "0.0299155, 0.0537277, 0.0779257, 0.112524, 0.170343, 0.267074, 0.427967, 0.695812", \
            "0.0302002, 0.0538233, 0.077928, 0.112483, 0.170285, 0.267027, 0.427942, 0.695764", \
            "0.0360937, 0.0567611, 0.0796726, 0.113358, 0.170559, 0.267034, 0.42787, 0.695838", \
            "0.0473744, 0.0673522, 0.0879827, 0.119591, 0.174543, 0.268926, 0.428507, 0.695972", \
            "0.0647527, 0.0850546, 0.103959, 0.132702, 0.1845, 0.27591, 0.432775, 0.698113", \
            "0.0904874, 0.112664, 0.13056, 0.156295, 0.203446, 0.289858, 0.442788, 0.705571" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00710678, 0.00729869, 0.00745299, 0.00758101, 0.00767819, 0.00775425, 0.00781928, 0.00792528", \
            "0.00693782, 0.00712011, 0.00726062, 0.00738551, 0.00749403, 0.00757045, 0.00761359, 0.00767087", \
            "0.00687719, 0.0070229, 0.00714313, 0.00725939, 0.0073748, 0.00747544, 0.00757325, 0.00776446", \
            "0.00682308, 0.00690563, 0.00700426, 0.00711116, 0.00723168, 0.00734442, 0.00741435, 0.00739723", \
            "0.00698515, 0.0069525, 0.00700733, 0.00708387, 0.00718825, 0.00730928, 0.00743109, 0.00754717", \
            "0.00764503, 0.00742615, 0.00741318, 0.00744064, 0.00750446, 0.00760058, 0.00771562, 0.00785067", \
            "0.00922385, 0.00873237, 0.00862292, 0.00857766, 0.00857704, 0.00862396, 0.00870829, 0.00884045" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119005, 0.012133, 0.0122623, 0.0123429, 0.0123992, 0.0124377, 0.0124521, 0.0124307", \
            "0.0118147, 0.0120287, 0.0121614, 0.0122524, 0.0123173, 0.0123637, 0.0124014, 0.0123878", \
            "0.0117576, 0.0119349, 0.012065, 0.0121665, 0.0122474, 0.0123099, 0.0123622, 0.0123861", \
            "0.011726, 0.0118352, 0.0119559, 0.0120673, 0.0121713, 0.0122633, 0.012345, 0.0124164", \
            "0.0119174, 0.0118935, 0.0119773, 0.0120748, 0.0121851, 0.0122998, 0.0124156, 0.0125156", \
            "0.0126063, 0.0123719, 0.0123841, 0.0124399, 0.0125289, 0.0126455, 0.0127829, 0.0129191", \
            "0.0141581, 0.01365, 0.0135523, 0.0135352, 0.0135716, 0.0136616, 0.0138006, 0.0139644" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00774384, 0.00793492, 0.00808574, 0.0082033, 0.00828053, 0.00832762, 0.00834791, 0.00840573", \
            "0.00756737, 0.00774626, 0.00787957, 0.00799461, 0.0080893, 0.00814742, 0.00817198, 0.00822212", \
            "0.0074924, 0.00762685, 0.00773651, 0.00784209, 0.00794583, 0.00803201, 0.00811365, 0.0082845", \
            "0.00746893, 0.0075175, 0.00759956, 0.0076929, 0.00780078, 0.00790219, 0.00796314, 0.00792087", \
            "0.00773504, 0.00764489, 0.00767691, 0.00773688, 0.00782623, 0.00793425, 0.00804108, 0.00813802", \
            "0.00856151, 0.00825294, 0.00821044, 0.00821629, 0.00826052, 0.00833955, 0.00844082, 0.00855431", \
            "0.0103795, 0.00977108, 0.00962046, 0.00954472, 0.00951718, 0.00954053, 0.00960508, 0.00971449" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118004, 0.0120462, 0.0121752, 0.0122415, 0.0122718, 0.0122731, 0.0122556, 0.0122357", \
            "0.0115786, 0.0117947, 0.011924, 0.0120041, 0.0120484, 0.0120657, 0.012072, 0.0120564", \
            "0.0114864, 0.0116529, 0.0117724, 0.0118628, 0.0119272, 0.0119654, 0.0119875, 0.011993", \
            "0.0114172, 0.0115034, 0.0116125, 0.011716, 0.011812, 0.011889, 0.0119445, 0.0119831", \
            "0.0116489, 0.0115563, 0.0116149, 0.0116974, 0.0117981, 0.011904, 0.0120053, 0.012094", \
            "0.0124839, 0.0121288, 0.0120976, 0.0121251, 0.0121924, 0.0122894, 0.0124031, 0.0125122", \
            "0.0142691, 0.0136156, 0.0134494, 0.0133852, 0.0133831, 0.0134394, 0.0135428, 0.0136682" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00781538, 0.00800873, 0.00816135, 0.00827436, 0.00833116, 0.00833923, 0.00831842, 0.00834528", \
            "0.00769127, 0.0078736, 0.00801074, 0.00812506, 0.00820725, 0.00823702, 0.00822672, 0.00821326", \
            "0.0076428, 0.00777698, 0.00789361, 0.0080035, 0.00810242, 0.00816842, 0.00822239, 0.00835845", \
            "0.00754231, 0.00765216, 0.00776374, 0.00787796, 0.00799517, 0.0080889, 0.00811892, 0.00810762", \
            "0.00764881, 0.00769926, 0.00778793, 0.00788894, 0.00800718, 0.00812576, 0.00822711, 0.00830917", \
            "0.00828095, 0.0081968, 0.00823566, 0.00830236, 0.00839828, 0.00851436, 0.00863596, 0.00875907", \
            "0.0102297, 0.00987191, 0.00982305, 0.00982483, 0.00986615, 0.00994695, 0.0100534, 0.0101857" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126797, 0.0129898, 0.0130322, 0.0130429, 0.0130561, 0.0130766, 0.0130878, 0.0131481", \
            "0.0124886, 0.0127883, 0.0128867, 0.0129324, 0.0129546, 0.0129646, 0.0129769, 0.0129139", \
            "0.0123901, 0.0126595, 0.0127867, 0.0128701, 0.012925, 0.0129593, 0.0129788, 0.0129816", \
            "0.0124363, 0.0126309, 0.0127648, 0.012876, 0.0129708, 0.0130466, 0.0131234, 0.0132241", \
            "0.0128464, 0.012902, 0.0130042, 0.0131124, 0.0132269, 0.0133352, 0.0134331, 0.013514", \
            "0.0139643, 0.0137959, 0.0138327, 0.0139047, 0.0140065, 0.0141278, 0.0142574, 0.0143786", \
            "0.0163681, 0.0158856, 0.0158199, 0.015825, 0.0158799, 0.0159823, 0.0161227, 0.016282" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00328519;
      rise_capacitance : 0.0032596;
      rise_capacitance_range (0.00300735, 0.00347328);
      fall_capacitance : 0.00331077;
      fall_capacitance_range (0.00316918, 0.00341137);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00215532, -0.00220428, -0.00220927, -0.00221256, -0.00221404, -0.00221493, -0.00221549" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00219872, 0.00219962, 0.00219922, 0.00219866, 0.00219882, 0.00219908, 0.00219908" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0021313, -0.00213562, -0.00213604, -0.00213631, -0.00213608, -0.00213526, -0.00213409" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00215222, 0.00213681, 0.00213446, 0.00213265, 0.00213176, 0.0021311, 0.00213045" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00168996, -0.00174948, -0.00175628, -0.00175769, -0.00175195, -0.00173348, -0.00170256" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0023571, 0.0023605, 0.00236231, 0.00236676, 0.00237648, 0.00239486, 0.0024261" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00193315, -0.00201532, -0.00203447, -0.00205154, -0.00206633, -0.00207912, -0.0020908" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00238152, 0.00242107, 0.00242098, 0.00242404, 0.00242577, 0.00242768, 0.00242969" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00311859;
      rise_capacitance : 0.00309347;
      rise_capacitance_range (0.00284418, 0.00340316);
      fall_capacitance : 0.00314371;
      fall_capacitance_range (0.00293123, 0.00352599);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00167149, -0.00170585, -0.00170887, -0.00171031, -0.00171057, -0.00170972, -0.00170791" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0018009, 0.00180586, 0.00180657, 0.0018072, 0.00180829, 0.00181006, 0.00181253" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00145921, -0.00149177, -0.00149479, -0.0014962, -0.00149645, -0.00149581, -0.00149423" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00178295, 0.0017521, 0.00174902, 0.00174699, 0.00174598, 0.00174595, 0.00174704" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00120814, -0.00125486, -0.00126013, -0.0012593, -0.00124989, -0.00122846, -0.00119303" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00170075, 0.00173328, 0.00173963, 0.00174795, 0.00176269, 0.00178899, 0.00183108" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00128114, -0.00130991, -0.0013166, -0.00132226, -0.001327, -0.00133083, -0.00133389" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00170261, 0.00173046, 0.00173129, 0.00173389, 0.00173447, 0.00173494, 0.0017352" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00269574;
      rise_capacitance : 0.00273158;
      rise_capacitance_range (0.00269982, 0.00275148);
      fall_capacitance : 0.0026599;
      fall_capacitance_range (0.00262013, 0.00273498);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00126898, -0.00127294, -0.00127313, -0.00127327, -0.00127343, -0.00127339, -0.00127341" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00124968, 0.00126685, 0.00126768, 0.00126855, 0.00127018, 0.00127309, 0.00127762" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00109569, -0.00112337, -0.00112516, -0.00112467, -0.00112204, -0.00111756, -0.00111154" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00124863, 0.0012672, 0.00126863, 0.00127037, 0.00127295, 0.00127683, 0.00128214" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00111432, -0.00114314, -0.00114616, -0.00114787, -0.0011488, -0.0011493, -0.00114956" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00123545, 0.00125294, 0.00125325, 0.00125297, 0.00125218, 0.00125126, 0.0012504" \
          );
        }
      }
    }
  }
}
