/* written by python -m plmuller.views c2r_1 */
library (plmuller_c2r_1_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 304.819;
    leakage_power () {
      value : 314.861;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 351.773;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 277.877;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 343.365;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 299.566;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 278.437;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 371.641;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 276.973;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 241.753;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 291.945;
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
            "0.111238, 0.141198, 0.164638, 0.194459, 0.241613, 0.319252, 0.4471, 0.660156", \
            "0.134641, 0.16449, 0.187854, 0.217647, 0.264824, 0.342404, 0.470909, 0.684609", \
            "0.157408, 0.187375, 0.210768, 0.240581, 0.287793, 0.365429, 0.493958, 0.707543", \
            "0.194515, 0.226037, 0.249966, 0.280105, 0.327454, 0.405106, 0.533735, 0.747571", \
            "0.248972, 0.283409, 0.308529, 0.339239, 0.386834, 0.464601, 0.593311, 0.806982", \
            "0.324411, 0.363655, 0.391362, 0.423678, 0.472101, 0.549993, 0.678586, 0.892514", \
            "0.426233, 0.472007, 0.504398, 0.540597, 0.591862, 0.671307, 0.800856, 1.01563" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0320513, 0.0589507, 0.0853949, 0.123649, 0.188715, 0.299882, 0.48693, 0.799431", \
            "0.0320864, 0.0589798, 0.0854287, 0.12366, 0.188697, 0.299809, 0.486817, 0.799447", \
            "0.0330852, 0.0595223, 0.0857851, 0.123843, 0.188783, 0.29984, 0.486841, 0.799354", \
            "0.037224, 0.0629801, 0.0885162, 0.125728, 0.189839, 0.300257, 0.486904, 0.799379", \
            "0.0443361, 0.0699695, 0.0940962, 0.129832, 0.192506, 0.301943, 0.487849, 0.79975", \
            "0.0545321, 0.081424, 0.104407, 0.137843, 0.197739, 0.304641, 0.489312, 0.800931", \
            "0.0669853, 0.0971963, 0.120606, 0.15229, 0.208493, 0.31119, 0.492867, 0.802948" \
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
            "0.107141, 0.131282, 0.148649, 0.169442, 0.200651, 0.250159, 0.330193, 0.462818", \
            "0.128623, 0.15264, 0.170015, 0.190837, 0.222074, 0.27153, 0.352079, 0.485369", \
            "0.149624, 0.17376, 0.191214, 0.212105, 0.243408, 0.29291, 0.373484, 0.506683", \
            "0.183164, 0.209053, 0.227326, 0.248824, 0.280597, 0.330299, 0.410901, 0.544193", \
            "0.231342, 0.259968, 0.279774, 0.302488, 0.335266, 0.385682, 0.466627, 0.599984", \
            "0.29557, 0.328513, 0.350936, 0.375865, 0.410591, 0.462376, 0.544006, 0.677655", \
            "0.37564, 0.414649, 0.441222, 0.470163, 0.50885, 0.563944, 0.647856, 0.783124" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0279029, 0.045189, 0.0609093, 0.0827373, 0.119673, 0.18339, 0.292081, 0.475492", \
            "0.0278966, 0.0452233, 0.0609426, 0.0826995, 0.119703, 0.183404, 0.292092, 0.475514", \
            "0.0290973, 0.0457464, 0.0612548, 0.0829862, 0.119841, 0.183457, 0.292107, 0.4755", \
            "0.0331184, 0.049716, 0.0647611, 0.0857939, 0.121708, 0.18451, 0.292503, 0.475584", \
            "0.0396902, 0.0565452, 0.0711491, 0.0913348, 0.126178, 0.187722, 0.294518, 0.476556", \
            "0.0492931, 0.0671747, 0.0814629, 0.100725, 0.133798, 0.193141, 0.297885, 0.478531", \
            "0.0609475, 0.081354, 0.096314, 0.115309, 0.146668, 0.203009, 0.304505, 0.482529" \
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
            "0.110287, 0.140253, 0.16369, 0.193495, 0.240614, 0.318088, 0.44616, 0.65928", \
            "0.135651, 0.165482, 0.188826, 0.218596, 0.265741, 0.343282, 0.471714, 0.685328", \
            "0.162266, 0.192035, 0.215344, 0.245094, 0.29225, 0.369841, 0.498325, 0.711851", \
            "0.204997, 0.236575, 0.260418, 0.290504, 0.337695, 0.41522, 0.543726, 0.757446", \
            "0.264221, 0.299511, 0.324623, 0.355125, 0.402499, 0.480183, 0.608875, 0.822438", \
            "0.344717, 0.385461, 0.413719, 0.445992, 0.493984, 0.571437, 0.699795, 0.913721", \
            "0.454616, 0.502172, 0.535758, 0.572656, 0.623808, 0.70254, 0.831388, 1.04568" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032111, 0.0589656, 0.0854626, 0.12368, 0.18876, 0.299874, 0.486901, 0.799629", \
            "0.0320827, 0.0589268, 0.0854557, 0.123654, 0.188711, 0.299818, 0.486819, 0.79938", \
            "0.0329135, 0.0594947, 0.0857827, 0.12384, 0.188786, 0.299833, 0.486802, 0.79937", \
            "0.0388024, 0.0638087, 0.0890585, 0.126023, 0.189992, 0.300209, 0.486885, 0.799303", \
            "0.0478389, 0.0725161, 0.0958096, 0.130751, 0.193058, 0.302333, 0.488194, 0.799935", \
            "0.0592899, 0.0860833, 0.10808, 0.140084, 0.198702, 0.305002, 0.489697, 0.801453", \
            "0.0723423, 0.103085, 0.126266, 0.156813, 0.21102, 0.311934, 0.492714, 0.802997" \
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
            "0.112742, 0.13694, 0.154321, 0.175105, 0.206289, 0.25568, 0.335789, 0.468511", \
            "0.137596, 0.161565, 0.178903, 0.199704, 0.230919, 0.280341, 0.360819, 0.494021", \
            "0.163997, 0.188072, 0.205502, 0.226387, 0.257683, 0.307177, 0.38773, 0.520911", \
            "0.206517, 0.232556, 0.250777, 0.272229, 0.303964, 0.353648, 0.434335, 0.5677", \
            "0.263735, 0.293429, 0.313508, 0.336202, 0.368807, 0.419052, 0.500042, 0.63355", \
            "0.338829, 0.37366, 0.397029, 0.422402, 0.457068, 0.508384, 0.589525, 0.722963", \
            "0.436367, 0.477711, 0.505858, 0.536036, 0.575435, 0.63025, 0.713224, 0.847559" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027912, 0.0452029, 0.0609269, 0.0827416, 0.119714, 0.183431, 0.292151, 0.475544", \
            "0.0280399, 0.0452115, 0.0608887, 0.0827854, 0.119668, 0.18341, 0.292061, 0.475426", \
            "0.0285931, 0.0457338, 0.0612821, 0.0829351, 0.119806, 0.183453, 0.292088, 0.475435", \
            "0.0346586, 0.0505331, 0.0651494, 0.0859371, 0.121717, 0.184495, 0.29247, 0.475561", \
            "0.0438065, 0.0599173, 0.0734814, 0.0927874, 0.126906, 0.188028, 0.294776, 0.47688", \
            "0.0551623, 0.0730917, 0.0866849, 0.10464, 0.136071, 0.193971, 0.298087, 0.478763", \
            "0.0679866, 0.0891045, 0.103971, 0.122093, 0.151581, 0.205478, 0.304971, 0.482164" \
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
            "0.114648, 0.144612, 0.168053, 0.197846, 0.244921, 0.322334, 0.450068, 0.662786", \
            "0.133656, 0.163484, 0.186835, 0.216608, 0.263736, 0.341235, 0.46968, 0.68338", \
            "0.146437, 0.176639, 0.200051, 0.229858, 0.277036, 0.354599, 0.483057, 0.696661", \
            "0.164746, 0.195865, 0.219784, 0.249961, 0.297517, 0.375213, 0.503736, 0.717442", \
            "0.189635, 0.222802, 0.247677, 0.278442, 0.326229, 0.40416, 0.532968, 0.746782", \
            "0.217869, 0.255516, 0.282932, 0.315651, 0.365015, 0.443922, 0.573006, 0.786905", \
            "0.240103, 0.28437, 0.316652, 0.353685, 0.407087, 0.489909, 0.623041, 0.840077" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032166, 0.0588448, 0.0854624, 0.123657, 0.188728, 0.299815, 0.486807, 0.799498", \
            "0.0320646, 0.0590017, 0.0854842, 0.123678, 0.18873, 0.29981, 0.486807, 0.799393", \
            "0.0333632, 0.0596244, 0.0858688, 0.123852, 0.18881, 0.299836, 0.486854, 0.799391", \
            "0.0352675, 0.0617256, 0.0877539, 0.125487, 0.189914, 0.300456, 0.486938, 0.799348", \
            "0.0401994, 0.0667112, 0.0921366, 0.128748, 0.192064, 0.301812, 0.487978, 0.800005", \
            "0.0510307, 0.0785016, 0.10313, 0.138272, 0.199455, 0.306719, 0.490642, 0.801375", \
            "0.0699379, 0.0997721, 0.124909, 0.158789, 0.217706, 0.32259, 0.504183, 0.811215" \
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
            "0.0733621, 0.0923412, 0.106867, 0.125432, 0.15498, 0.203629, 0.283922, 0.417417", \
            "0.105042, 0.123984, 0.138621, 0.157277, 0.186868, 0.235611, 0.31632, 0.450257", \
            "0.134786, 0.15434, 0.169113, 0.187819, 0.21744, 0.266183, 0.34692, 0.480913", \
            "0.179042, 0.201034, 0.216715, 0.235906, 0.265731, 0.314488, 0.395141, 0.529249", \
            "0.241535, 0.267265, 0.284612, 0.304852, 0.335247, 0.384189, 0.464906, 0.598906", \
            "0.33137, 0.361937, 0.382108, 0.404453, 0.436266, 0.485845, 0.56688, 0.701195", \
            "0.465479, 0.502118, 0.526489, 0.552696, 0.58791, 0.639764, 0.722362, 0.858349" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200688, 0.0365043, 0.0531513, 0.0768057, 0.116397, 0.182684, 0.29333, 0.477795", \
            "0.0202961, 0.0364599, 0.0530212, 0.0768396, 0.116336, 0.182667, 0.293326, 0.477732", \
            "0.0228856, 0.0377294, 0.0537645, 0.0771131, 0.116431, 0.182626, 0.293298, 0.477719", \
            "0.0285387, 0.0427918, 0.057809, 0.0799295, 0.118057, 0.183361, 0.29353, 0.477774", \
            "0.0372239, 0.0515824, 0.0654588, 0.0861937, 0.122699, 0.186365, 0.295121, 0.478585", \
            "0.0497691, 0.0648819, 0.0780099, 0.0971373, 0.131415, 0.192784, 0.299683, 0.48191", \
            "0.0677478, 0.0841945, 0.097673, 0.115947, 0.148001, 0.206268, 0.310355, 0.49041" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00873976, 0.00884165, 0.00899871, 0.009139, 0.00925077, 0.00933311, 0.00936139, 0.00936748", \
            "0.00859577, 0.00863636, 0.00875554, 0.00888356, 0.00901163, 0.00911507, 0.00921828, 0.00945325", \
            "0.00862388, 0.00857905, 0.00866404, 0.00877622, 0.00890838, 0.00903168, 0.00911608, 0.00924467", \
            "0.00900757, 0.00879073, 0.00880338, 0.00887306, 0.00898311, 0.00911204, 0.00923061, 0.00933702", \
            "0.0102115, 0.00971133, 0.00962221, 0.00960991, 0.00965252, 0.00974269, 0.00986517, 0.0100048", \
            "0.0128744, 0.012011, 0.0117722, 0.0116422, 0.0115822, 0.0115944, 0.0116715, 0.0118038", \
            "0.0177753, 0.0166353, 0.0162368, 0.0159784, 0.0157976, 0.0157177, 0.0157526, 0.0158888" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149295, 0.0151078, 0.0152452, 0.015339, 0.0154064, 0.0154691, 0.0155076, 0.0155552", \
            "0.0147864, 0.0148814, 0.0150194, 0.0151328, 0.0152238, 0.0152921, 0.0153541, 0.0153939", \
            "0.0148383, 0.0148268, 0.01495, 0.0150715, 0.0151843, 0.0152772, 0.015363, 0.0154216", \
            "0.0152326, 0.0150397, 0.0151071, 0.0152069, 0.0153243, 0.015441, 0.0155583, 0.0156694", \
            "0.0164071, 0.0159394, 0.0159035, 0.0159434, 0.0160289, 0.0161433, 0.0162788, 0.0164192", \
            "0.0189, 0.0181025, 0.0179106, 0.0178478, 0.017862, 0.0179431, 0.0180847, 0.0182635", \
            "0.0234152, 0.0223675, 0.0219861, 0.0217816, 0.0216914, 0.0217195, 0.0218694, 0.0221225" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00957829, 0.00968169, 0.00983386, 0.00996134, 0.0100497, 0.0101025, 0.0100988, 0.010074", \
            "0.00939557, 0.00942941, 0.00953829, 0.00965376, 0.00976531, 0.00984879, 0.00992107, 0.0101149", \
            "0.0094677, 0.00938424, 0.0094489, 0.00954338, 0.00965876, 0.00976946, 0.00984395, 0.00996706", \
            "0.0100029, 0.00969782, 0.00967589, 0.00971836, 0.00980239, 0.00990912, 0.0100057, 0.010066", \
            "0.0114156, 0.010776, 0.0106364, 0.0105852, 0.010594, 0.0106533, 0.0107488, 0.0108526", \
            "0.0143429, 0.0133137, 0.0130029, 0.0128181, 0.012706, 0.0126727, 0.0127109, 0.0128021", \
            "0.0197361, 0.0184226, 0.0179103, 0.0175614, 0.0172944, 0.0171326, 0.0170903, 0.0171564" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147555, 0.0149267, 0.0150639, 0.0151408, 0.015178, 0.0151871, 0.0152035, 0.0151943", \
            "0.0144773, 0.0145514, 0.014677, 0.0147753, 0.0148443, 0.0148827, 0.0149091, 0.014914", \
            "0.0144856, 0.0144584, 0.0145642, 0.0146724, 0.0147712, 0.0148445, 0.0148972, 0.0149219", \
            "0.0149387, 0.0146661, 0.0146961, 0.0147764, 0.014881, 0.0149882, 0.0150922, 0.0151828", \
            "0.0163122, 0.0156743, 0.0155706, 0.0155662, 0.0156177, 0.015705, 0.0158124, 0.015921", \
            "0.0191006, 0.0181098, 0.0178094, 0.0176701, 0.017621, 0.0176487, 0.0177381, 0.0178628", \
            "0.0241392, 0.0229177, 0.0223994, 0.0220768, 0.0218785, 0.0218078, 0.0218608, 0.0220126" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00969016, 0.00978467, 0.00994016, 0.0100627, 0.0101278, 0.0101371, 0.0100906, 0.010021", \
            "0.00954487, 0.00957899, 0.00969211, 0.00980792, 0.00990743, 0.00996266, 0.00999268, 0.0101503", \
            "0.00948839, 0.00945251, 0.00955348, 0.00967352, 0.00979778, 0.00988719, 0.0099087, 0.00988366", \
            "0.00969611, 0.00959186, 0.00966392, 0.00976811, 0.00989938, 0.0100242, 0.0101146, 0.010174", \
            "0.0108383, 0.0105342, 0.0105315, 0.0105854, 0.0106835, 0.0108081, 0.0109353, 0.0110412", \
            "0.0142921, 0.0135679, 0.0134193, 0.0133628, 0.0133692, 0.0134334, 0.0135413, 0.0136678", \
            "0.0224807, 0.021015, 0.0206145, 0.0203678, 0.0201999, 0.0201175, 0.0201251, 0.020204" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157345, 0.0160922, 0.016157, 0.0161883, 0.0162017, 0.0162207, 0.016297, 0.0163133", \
            "0.015525, 0.0158078, 0.0159561, 0.0160537, 0.0161178, 0.0161633, 0.0161908, 0.0161874", \
            "0.0156723, 0.0158734, 0.0160249, 0.016153, 0.0162571, 0.0163374, 0.0164223, 0.0164795", \
            "0.016436, 0.016408, 0.0165144, 0.0166321, 0.016757, 0.0168684, 0.0169696, 0.0170839", \
            "0.0183152, 0.0179569, 0.0179682, 0.0180361, 0.018141, 0.018265, 0.0183948, 0.0185262", \
            "0.0222057, 0.0214255, 0.0212929, 0.0212689, 0.0213124, 0.0214136, 0.0215611, 0.0217365", \
            "0.0296814, 0.0284518, 0.0281155, 0.0279595, 0.0279042, 0.0279511, 0.0281007, 0.0283428" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00341263;
      rise_capacitance : 0.0033951;
      rise_capacitance_range (0.00314298, 0.00364435);
      fall_capacitance : 0.00343017;
      fall_capacitance_range (0.00322284, 0.00360572);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0027553, -0.00276326, -0.00276498, -0.00276587, -0.00276608, -0.00276625, -0.00276631" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00275116, 0.00274895, 0.00274835, 0.00274765, 0.00274772, 0.00274772, 0.00274777" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00265562, -0.00266195, -0.00266345, -0.00266405, -0.00266358, -0.00266306, -0.00266186" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0026833, 0.00266357, 0.00266112, 0.00265915, 0.00265813, 0.00265729, 0.00265676" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00203571, -0.00205375, -0.00205657, -0.00205133, -0.00203454, -0.00200522, -0.00196485" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0029254, 0.00292697, 0.0029283, 0.00293139, 0.00293807, 0.00295149, 0.00297536" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00244552, -0.00253751, -0.00255859, -0.00257738, -0.00259342, -0.00260751, -0.00262" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00304792, 0.00302578, 0.00303539, 0.00303504, 0.00303568, 0.00303675, 0.00303855" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00324683;
      rise_capacitance : 0.00322672;
      rise_capacitance_range (0.00296642, 0.00356295);
      fall_capacitance : 0.00326693;
      fall_capacitance_range (0.00306392, 0.0036854);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00213877, -0.00214357, -0.00214421, -0.00214401, -0.00214314, -0.002142, -0.00213993" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00227131, 0.00227473, 0.00227518, 0.00227563, 0.00227686, 0.00227849, 0.00228082" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00189092, -0.00189493, -0.00189553, -0.00189521, -0.00189438, -0.00189321, -0.00189152" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00223522, 0.00219897, 0.00219577, 0.00219362, 0.00219257, 0.00219252, 0.00219355" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00142381, -0.0014422, -0.00144224, -0.00143467, -0.00141734, -0.00138581, -0.00134012" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00218332, 0.00218912, 0.00219134, 0.00219574, 0.00220534, 0.00222408, 0.00225647" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00159856, -0.00162729, -0.00163463, -0.00164099, -0.00164631, -0.00165065, -0.00165416" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00214513, 0.0021299, 0.00213432, 0.00213583, 0.00213604, 0.00213601, 0.00213601" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00283264;
      rise_capacitance : 0.00286397;
      rise_capacitance_range (0.00277595, 0.0029044);
      fall_capacitance : 0.00280131;
      fall_capacitance_range (0.00277241, 0.00287227);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00157098, -0.00157583, -0.00157656, -0.0015769, -0.00157697, -0.00157705, -0.00157706" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00158484, 0.00157584, 0.00157382, 0.00157313, 0.00157386, 0.00157631, 0.00158046" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00140403, -0.00140663, -0.00140562, -0.00140318, -0.00139957, -0.00139444, -0.00138818" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00158176, 0.00157509, 0.00157382, 0.00157392, 0.00157566, 0.00157901, 0.00158392" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00142223, -0.0014263, -0.0014267, -0.00142684, -0.00142697, -0.00142695, -0.00142695" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00156817, 0.00156059, 0.00155811, 0.001556, 0.00155417, 0.00155259, 0.00155136" \
          );
        }
      }
    }
  }
}
