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
  lu_table_template (TIMING_DELAY_7x8ds1) {
    variable_1 : input_net_transition;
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
  cell (c2_1) {
    area : 19.9584;
    cell_footprint : "c2";
    cell_leakage_power : 109.478;
    leakage_power () {
      value : 111.128;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 112.284;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 118.761;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 119.048;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 108.861;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 86.7853;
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127059, 0.210465, 0.261976, 0.34597, 0.485513, 0.717876, 1.1074", \
            "0.15492, 0.238056, 0.289608, 0.373819, 0.514078, 0.747385, 1.13585", \
            "0.182408, 0.26544, 0.317024, 0.401332, 0.54169, 0.774979, 1.1632", \
            "0.230786, 0.31531, 0.366886, 0.451247, 0.591778, 0.825342, 1.21413", \
            "0.303742, 0.392663, 0.444379, 0.528676, 0.669057, 0.902548, 1.29139", \
            "0.405342, 0.503565, 0.555745, 0.6399, 0.780076, 1.01342, 1.40192", \
            "0.540905, 0.656083, 0.710319, 0.794869, 0.934832, 1.16795, 1.55647" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374198, 0.134732, 0.206511, 0.326776, 0.529129, 0.866741, 1.4296", \
            "0.0374486, 0.13475, 0.206478, 0.326721, 0.529077, 0.866686, 1.42953", \
            "0.0377884, 0.134822, 0.206493, 0.326739, 0.529045, 0.866671, 1.42954", \
            "0.0417576, 0.135872, 0.206946, 0.326835, 0.529072, 0.866706, 1.42946", \
            "0.0504491, 0.139809, 0.209356, 0.328132, 0.529664, 0.866829, 1.42951", \
            "0.0650601, 0.148553, 0.21484, 0.33111, 0.531306, 0.867985, 1.43009", \
            "0.0846515, 0.166045, 0.226908, 0.337942, 0.534747, 0.86999, 1.43184" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147525, 0.184624, 0.211208, 0.243885, 0.294219, 0.375403, 0.509259, 0.734052", \
            "0.172234, 0.209167, 0.235786, 0.268498, 0.318989, 0.400777, 0.535478, 0.759141", \
            "0.196801, 0.233679, 0.260345, 0.293113, 0.343665, 0.425527, 0.560331, 0.784126", \
            "0.241747, 0.280102, 0.307195, 0.340182, 0.39087, 0.472823, 0.607708, 0.831582", \
            "0.309498, 0.351619, 0.380383, 0.414603, 0.466194, 0.548699, 0.68356, 0.907357", \
            "0.403538, 0.452252, 0.483919, 0.520157, 0.573149, 0.656234, 0.79147, 1.0156", \
            "0.526373, 0.585127, 0.622126, 0.66239, 0.71842, 0.80315, 0.938858, 1.16296" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376917, 0.0648323, 0.0905869, 0.126963, 0.188762, 0.294883, 0.474616, 0.77614", \
            "0.0376955, 0.0648543, 0.0905847, 0.126938, 0.18873, 0.294869, 0.474596, 0.775942", \
            "0.0378341, 0.0649796, 0.0906548, 0.126969, 0.188727, 0.294867, 0.474611, 0.776048", \
            "0.0414805, 0.0674214, 0.0922893, 0.127942, 0.189226, 0.295046, 0.474609, 0.775907", \
            "0.049683, 0.07501, 0.0989787, 0.133528, 0.193438, 0.297527, 0.475812, 0.776183", \
            "0.0635132, 0.0885679, 0.110972, 0.143409, 0.200693, 0.302556, 0.479061, 0.778501", \
            "0.0824921, 0.109799, 0.131131, 0.160914, 0.214084, 0.311372, 0.484048, 0.781601" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.123399, 0.168485, 0.20675, 0.258176, 0.342063, 0.481799, 0.714333, 1.10333", \
            "0.152645, 0.197463, 0.235656, 0.28715, 0.371287, 0.511451, 0.744644, 1.13297", \
            "0.18284, 0.227482, 0.265644, 0.31717, 0.401417, 0.541705, 0.774902, 1.163", \
            "0.236478, 0.282483, 0.320662, 0.372096, 0.456328, 0.596743, 0.830217, 1.2189", \
            "0.312937, 0.363522, 0.402223, 0.453644, 0.537796, 0.677984, 0.911298, 1.29999", \
            "0.414873, 0.474803, 0.515571, 0.567146, 0.650764, 0.790629, 1.02382, 1.41219", \
            "0.547671, 0.620997, 0.667961, 0.721922, 0.805566, 0.944792, 1.17749, 1.5658" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374477, 0.0846737, 0.134772, 0.206543, 0.326794, 0.529146, 0.866805, 1.42958", \
            "0.0374339, 0.0846862, 0.134748, 0.206494, 0.326745, 0.529052, 0.866717, 1.42963", \
            "0.03781, 0.0848646, 0.134831, 0.206497, 0.326737, 0.529043, 0.866669, 1.42953", \
            "0.0433308, 0.0872025, 0.135987, 0.206948, 0.326811, 0.529073, 0.866656, 1.42949", \
            "0.0551452, 0.0947189, 0.140549, 0.209678, 0.328288, 0.529762, 0.866817, 1.42952", \
            "0.0722226, 0.110426, 0.151191, 0.215866, 0.331378, 0.53151, 0.86828, 1.43035", \
            "0.0931706, 0.135578, 0.172358, 0.230396, 0.339076, 0.534939, 0.870221, 1.43201" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154383, 0.191616, 0.218212, 0.250857, 0.301154, 0.38248, 0.516416, 0.741036", \
            "0.179622, 0.21654, 0.243138, 0.275818, 0.326256, 0.407981, 0.542594, 0.765989", \
            "0.208045, 0.244833, 0.271467, 0.304208, 0.354718, 0.436534, 0.571303, 0.795087", \
            "0.262341, 0.300407, 0.327385, 0.360391, 0.411128, 0.493129, 0.628066, 0.85192", \
            "0.34102, 0.383881, 0.412498, 0.446501, 0.497954, 0.580452, 0.715339, 0.939389", \
            "0.443599, 0.494997, 0.527173, 0.563217, 0.615645, 0.698215, 0.833301, 1.0577", \
            "0.574159, 0.637003, 0.675841, 0.716876, 0.772569, 0.856262, 0.991088, 1.21473" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377191, 0.0648377, 0.0906352, 0.127004, 0.188823, 0.294994, 0.474705, 0.776148", \
            "0.0376966, 0.0648465, 0.0906102, 0.126952, 0.188741, 0.294841, 0.474569, 0.776026", \
            "0.0378002, 0.0649761, 0.090693, 0.126989, 0.188783, 0.294878, 0.474565, 0.775926", \
            "0.0418261, 0.0671532, 0.0919774, 0.127752, 0.189163, 0.295031, 0.474633, 0.776026", \
            "0.0538477, 0.0771407, 0.0999695, 0.133891, 0.193463, 0.297582, 0.475695, 0.776157", \
            "0.0714642, 0.0951461, 0.11546, 0.145868, 0.201605, 0.302735, 0.479326, 0.778939", \
            "0.0929233, 0.12054, 0.140443, 0.167727, 0.217761, 0.312565, 0.484188, 0.781775" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00547899, 0.00594426, 0.00603724, 0.00609904, 0.00613667, 0.00616415, 0.00625382", \
            "0.00528286, 0.00569213, 0.00579795, 0.00588003, 0.00592887, 0.00602085, 0.00627061", \
            "0.00517696, 0.00552856, 0.0056429, 0.00574826, 0.00582427, 0.00586412, 0.0060018", \
            "0.00510002, 0.00537158, 0.00548497, 0.00560088, 0.00570036, 0.00576786, 0.00562498", \
            "0.00524194, 0.00537765, 0.00547004, 0.00558038, 0.00569513, 0.00580646, 0.00594773", \
            "0.0058517, 0.00578101, 0.005838, 0.00592284, 0.00602845, 0.00614525, 0.00628605", \
            "0.00730889, 0.00695227, 0.00695838, 0.00700278, 0.00708178, 0.0071946, 0.00734547" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105427, 0.0108389, 0.0109439, 0.0109963, 0.0110144, 0.0110257, 0.0110125, 0.0109928", \
            "0.0104211, 0.0106871, 0.0108026, 0.0108684, 0.0109115, 0.0109447, 0.0109615, 0.0109439", \
            "0.0103553, 0.0105817, 0.0107052, 0.0107885, 0.0108514, 0.010904, 0.0109434, 0.0109243", \
            "0.0103177, 0.0104829, 0.010607, 0.0107084, 0.0107991, 0.0108843, 0.0109633, 0.0110203", \
            "0.010503, 0.0105469, 0.0106459, 0.0107454, 0.0108513, 0.0109629, 0.0110727, 0.011154", \
            "0.0111644, 0.0110197, 0.0110664, 0.0111403, 0.0112407, 0.0113667, 0.0115064, 0.0116268", \
            "0.012628, 0.0122435, 0.0122091, 0.0122348, 0.0123067, 0.0124277, 0.0125874, 0.012751" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00612655, 0.00642906, 0.00656992, 0.00664044, 0.0066699, 0.00667829, 0.00666312, 0.00674832", \
            "0.00593495, 0.00618545, 0.00631347, 0.00640595, 0.00646997, 0.00650409, 0.00657599, 0.0068083", \
            "0.00582606, 0.00601708, 0.00613574, 0.00623866, 0.00633304, 0.00639589, 0.00641926, 0.00653109", \
            "0.00579849, 0.00591109, 0.00601164, 0.00611157, 0.0062147, 0.00630198, 0.00635036, 0.00616147", \
            "0.00603988, 0.00603753, 0.00610063, 0.00617957, 0.00627748, 0.00637955, 0.0064744, 0.00655383", \
            "0.00680122, 0.0066228, 0.0066289, 0.0066686, 0.00673861, 0.00683167, 0.00693439, 0.00704334", \
            "0.00848413, 0.00806587, 0.00799241, 0.00797474, 0.0079976, 0.008059, 0.00815413, 0.00827557" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103129, 0.0106236, 0.0107213, 0.0107526, 0.0107494, 0.010734, 0.0106913, 0.0106748", \
            "0.0100698, 0.010333, 0.010439, 0.0104887, 0.0105077, 0.0105124, 0.0105067, 0.0104873", \
            "0.00998018, 0.0101857, 0.0102961, 0.0103665, 0.0104109, 0.0104377, 0.0104521, 0.0104217", \
            "0.00990668, 0.0100409, 0.010156, 0.0102529, 0.0103371, 0.0104066, 0.0104601, 0.0104833", \
            "0.0101353, 0.0101109, 0.0101909, 0.0102796, 0.0103771, 0.0104765, 0.0105684, 0.0106347", \
            "0.0109198, 0.0106666, 0.0106808, 0.0107346, 0.0108185, 0.0109251, 0.0110385, 0.0111319", \
            "0.0125897, 0.0120749, 0.0119894, 0.0119815, 0.0120249, 0.0121169, 0.0122426, 0.0123692" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00339775;
      rise_capacitance : 0.003393;
      rise_capacitance_range (0.00322123, 0.00358698);
      fall_capacitance : 0.00340249;
      fall_capacitance_range (0.00327505, 0.00352348);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0022635, -0.00226871, -0.00226902, -0.0022691, -0.00226911, -0.0022684, -0.00226745" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00223243, 0.00226165, 0.00226355, 0.00226442, 0.00226478, 0.00226486, 0.00226451" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00188633, -0.00201133, -0.00203533, -0.00205524, -0.00207151, -0.00208512, -0.00209723" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00237906, 0.00241908, 0.00241874, 0.0024216, 0.00242365, 0.00242562, 0.00242783" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00321558;
      rise_capacitance : 0.00317966;
      rise_capacitance_range (0.00302487, 0.0033956);
      fall_capacitance : 0.00325151;
      fall_capacitance_range (0.00302542, 0.00351896);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00146443, -0.00149728, -0.00150018, -0.00150134, -0.00150165, -0.00150091, -0.0014992" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00174795, 0.00174859, 0.0017483, 0.00174772, 0.0017477, 0.00174812, 0.00174957" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00125541, -0.00131188, -0.0013219, -0.00132974, -0.00133546, -0.00133991, -0.00134322" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00174099, 0.0017399, 0.00173773, 0.00173821, 0.00173803, 0.00173793, 0.00173782" \
          );
        }
      }
    }
  }
}
