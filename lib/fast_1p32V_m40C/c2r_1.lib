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
            "0.111324, 0.141267, 0.164707, 0.194533, 0.241703, 0.319252, 0.4471, 0.660156", \
            "0.13464, 0.164463, 0.187826, 0.217621, 0.264809, 0.342404, 0.470909, 0.684609", \
            "0.157416, 0.187355, 0.21074, 0.24056, 0.287779, 0.365429, 0.493958, 0.707543", \
            "0.194526, 0.226019, 0.249948, 0.280084, 0.32743, 0.405106, 0.533735, 0.747571", \
            "0.248965, 0.283416, 0.308517, 0.339225, 0.38683, 0.464601, 0.593311, 0.806982", \
            "0.32441, 0.363672, 0.391359, 0.423669, 0.472087, 0.549993, 0.678586, 0.892514", \
            "0.426264, 0.472041, 0.504415, 0.540601, 0.591856, 0.671307, 0.800856, 1.01563" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319551, 0.0587965, 0.0853664, 0.123616, 0.188676, 0.299882, 0.48693, 0.799431", \
            "0.0318605, 0.0588018, 0.0854105, 0.123609, 0.188658, 0.299809, 0.486817, 0.799447", \
            "0.032991, 0.0593615, 0.0857346, 0.123818, 0.188735, 0.29984, 0.486841, 0.799354", \
            "0.0369291, 0.0628687, 0.0884364, 0.125667, 0.189786, 0.300257, 0.486904, 0.799379", \
            "0.0442275, 0.0698112, 0.09402, 0.129769, 0.192477, 0.301943, 0.487849, 0.79975", \
            "0.0544908, 0.0813332, 0.104279, 0.137753, 0.197623, 0.304641, 0.489312, 0.800931", \
            "0.0669181, 0.0970956, 0.120566, 0.152248, 0.20843, 0.31119, 0.492867, 0.802948" \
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
            "0.107212, 0.131337, 0.1487, 0.169488, 0.200696, 0.250159, 0.330193, 0.462818", \
            "0.128649, 0.152642, 0.170007, 0.190823, 0.222055, 0.27153, 0.352079, 0.485369", \
            "0.149616, 0.173765, 0.191209, 0.212094, 0.243396, 0.29291, 0.373484, 0.506683", \
            "0.183209, 0.209046, 0.227323, 0.248813, 0.280583, 0.330299, 0.410901, 0.544193", \
            "0.231359, 0.259997, 0.27978, 0.302481, 0.335257, 0.385682, 0.466627, 0.599984", \
            "0.295612, 0.328556, 0.350965, 0.37588, 0.410593, 0.462376, 0.544006, 0.677655", \
            "0.375721, 0.414669, 0.441254, 0.470169, 0.508858, 0.563944, 0.647856, 0.783124" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0278331, 0.0450334, 0.0607603, 0.0826665, 0.119631, 0.18339, 0.292081, 0.475492", \
            "0.0278225, 0.0450795, 0.060806, 0.0826666, 0.11964, 0.183404, 0.292092, 0.475514", \
            "0.0288893, 0.0456685, 0.0612047, 0.0828993, 0.119772, 0.183457, 0.292107, 0.4755", \
            "0.0329399, 0.0495786, 0.0646233, 0.0856878, 0.121689, 0.18451, 0.292503, 0.475584", \
            "0.0396037, 0.0564557, 0.0710089, 0.0912684, 0.126152, 0.187722, 0.294518, 0.476556", \
            "0.0492155, 0.0670356, 0.081337, 0.100598, 0.133753, 0.193141, 0.297885, 0.478531", \
            "0.0609439, 0.0812783, 0.0962766, 0.115196, 0.146609, 0.203009, 0.304505, 0.482529" \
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
            "0.110355, 0.140305, 0.163746, 0.19355, 0.240686, 0.318088, 0.44616, 0.65928", \
            "0.13565, 0.165462, 0.188804, 0.21857, 0.265732, 0.343282, 0.471714, 0.685328", \
            "0.162276, 0.192017, 0.215322, 0.245081, 0.292245, 0.369841, 0.498325, 0.711851", \
            "0.205014, 0.236564, 0.260395, 0.290482, 0.337682, 0.41522, 0.543726, 0.757446", \
            "0.264262, 0.299523, 0.324616, 0.355106, 0.402486, 0.480183, 0.608875, 0.822438", \
            "0.344761, 0.385481, 0.413724, 0.445984, 0.493966, 0.571437, 0.699795, 0.913721", \
            "0.454664, 0.502199, 0.535761, 0.572661, 0.623801, 0.70254, 0.831388, 1.04568" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318781, 0.0588135, 0.085371, 0.123623, 0.188699, 0.299874, 0.486901, 0.799629", \
            "0.0318998, 0.0588408, 0.0853946, 0.123614, 0.188667, 0.299818, 0.486819, 0.79938", \
            "0.0328993, 0.0592806, 0.0857154, 0.1238, 0.188728, 0.299833, 0.486802, 0.79937", \
            "0.0386271, 0.0637022, 0.0889998, 0.125976, 0.18992, 0.300209, 0.486885, 0.799303", \
            "0.047814, 0.072495, 0.0956721, 0.130667, 0.192981, 0.302333, 0.488194, 0.799935", \
            "0.0592047, 0.0859664, 0.107967, 0.140027, 0.198634, 0.305002, 0.489697, 0.801453", \
            "0.0722554, 0.103008, 0.126178, 0.156737, 0.210984, 0.311934, 0.492714, 0.802997" \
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
            "0.11285, 0.137022, 0.154393, 0.17517, 0.206346, 0.25568, 0.335789, 0.468511", \
            "0.137587, 0.161557, 0.178902, 0.199698, 0.230906, 0.280341, 0.360819, 0.494021", \
            "0.164044, 0.188082, 0.205499, 0.226376, 0.257666, 0.307177, 0.38773, 0.520911", \
            "0.206572, 0.232545, 0.250767, 0.272221, 0.30395, 0.353648, 0.434335, 0.5677", \
            "0.263834, 0.293485, 0.313542, 0.336229, 0.368819, 0.419052, 0.500042, 0.63355", \
            "0.338897, 0.373697, 0.397034, 0.422403, 0.457049, 0.508384, 0.589525, 0.722963", \
            "0.436475, 0.477758, 0.505865, 0.53605, 0.575443, 0.63025, 0.713224, 0.847559" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0277429, 0.0450106, 0.0607915, 0.0826652, 0.119681, 0.183431, 0.292151, 0.475544", \
            "0.0277255, 0.0450646, 0.0608269, 0.0826691, 0.119654, 0.18341, 0.292061, 0.475426", \
            "0.028553, 0.0455551, 0.0611112, 0.082899, 0.119763, 0.183453, 0.292088, 0.475435", \
            "0.0344611, 0.0503645, 0.0650399, 0.0858452, 0.121681, 0.184495, 0.29247, 0.475561", \
            "0.0437474, 0.0597745, 0.0734039, 0.0926827, 0.126806, 0.188028, 0.294776, 0.47688", \
            "0.0551278, 0.0730637, 0.0865908, 0.104537, 0.135999, 0.193971, 0.298087, 0.478763", \
            "0.0680009, 0.0890352, 0.103927, 0.122007, 0.151523, 0.205478, 0.304971, 0.482164" \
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
            "0.114729, 0.144698, 0.168142, 0.197933, 0.245026, 0.322334, 0.450068, 0.662786", \
            "0.133633, 0.163445, 0.186795, 0.216576, 0.263712, 0.341235, 0.46968, 0.68338", \
            "0.146411, 0.176612, 0.200019, 0.229827, 0.277013, 0.354599, 0.483057, 0.696661", \
            "0.164736, 0.195839, 0.219756, 0.249939, 0.297493, 0.375213, 0.503736, 0.717442", \
            "0.189617, 0.222795, 0.247663, 0.278433, 0.326219, 0.40416, 0.532968, 0.746782", \
            "0.217896, 0.255522, 0.282928, 0.315647, 0.365014, 0.443922, 0.573006, 0.786905", \
            "0.240081, 0.284347, 0.316632, 0.353657, 0.407056, 0.489909, 0.623041, 0.840077" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319054, 0.0587932, 0.085351, 0.123597, 0.188669, 0.299815, 0.486807, 0.799498", \
            "0.0319509, 0.058815, 0.0854251, 0.123642, 0.188659, 0.29981, 0.486807, 0.799393", \
            "0.0330669, 0.0595121, 0.085815, 0.123829, 0.188753, 0.299836, 0.486854, 0.799391", \
            "0.0350242, 0.061644, 0.087699, 0.125449, 0.189856, 0.300456, 0.486938, 0.799348", \
            "0.0399429, 0.066642, 0.0920278, 0.128684, 0.191991, 0.301812, 0.487978, 0.800005", \
            "0.0508678, 0.0783729, 0.103021, 0.138185, 0.199416, 0.306719, 0.490642, 0.801375", \
            "0.0698526, 0.0997282, 0.124819, 0.158727, 0.217631, 0.32259, 0.504183, 0.811215" \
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
            "0.0734305, 0.0924029, 0.106938, 0.125504, 0.155059, 0.203629, 0.283922, 0.417417", \
            "0.105033, 0.123955, 0.138583, 0.157247, 0.18685, 0.235611, 0.31632, 0.450257", \
            "0.134758, 0.154321, 0.16908, 0.187785, 0.217411, 0.266183, 0.34692, 0.480913", \
            "0.179035, 0.201025, 0.216686, 0.235868, 0.265694, 0.314488, 0.395141, 0.529249", \
            "0.241547, 0.267257, 0.284603, 0.30483, 0.33522, 0.384189, 0.464906, 0.598906", \
            "0.331364, 0.361951, 0.382118, 0.404444, 0.436245, 0.485845, 0.56688, 0.701195", \
            "0.465479, 0.502121, 0.52649, 0.552689, 0.587899, 0.639764, 0.722362, 0.858349" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01982, 0.0362706, 0.0530089, 0.0768046, 0.116359, 0.182684, 0.29333, 0.477795", \
            "0.0200204, 0.0362426, 0.0529796, 0.076759, 0.116323, 0.182667, 0.293326, 0.477732", \
            "0.0225559, 0.0375547, 0.0536731, 0.077056, 0.116389, 0.182626, 0.293298, 0.477719", \
            "0.0281934, 0.0426432, 0.057652, 0.0798781, 0.118024, 0.183361, 0.29353, 0.477774", \
            "0.0369952, 0.0514125, 0.0652768, 0.0860931, 0.122663, 0.186365, 0.295121, 0.478585", \
            "0.0496355, 0.0647574, 0.0778755, 0.0970453, 0.131337, 0.192784, 0.299683, 0.48191", \
            "0.0676153, 0.084068, 0.0975896, 0.115866, 0.147941, 0.206268, 0.310355, 0.49041" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00876383, 0.00885313, 0.00900993, 0.00915075, 0.00926503, 0.00933311, 0.00936139, 0.00936748", \
            "0.00858846, 0.00863068, 0.00875026, 0.00887828, 0.00900622, 0.00911507, 0.00921828, 0.00945325", \
            "0.00862727, 0.00857865, 0.00866351, 0.00877569, 0.00890719, 0.00903168, 0.00911608, 0.00924467", \
            "0.00900535, 0.00878531, 0.00880193, 0.00887147, 0.00898087, 0.00911204, 0.00923061, 0.00933702", \
            "0.0102112, 0.00970921, 0.00962036, 0.00960793, 0.00965133, 0.00974269, 0.00986517, 0.0100048", \
            "0.012872, 0.0120095, 0.0117708, 0.0116411, 0.0115803, 0.0115944, 0.0116715, 0.0118038", \
            "0.0177766, 0.0166344, 0.0162359, 0.0159777, 0.0157972, 0.0157177, 0.0157526, 0.0158888" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01496, 0.0151149, 0.0152552, 0.0153498, 0.0154168, 0.0154691, 0.0155076, 0.0155552", \
            "0.0147911, 0.0148794, 0.015018, 0.0151318, 0.0152233, 0.0152921, 0.0153541, 0.0153939", \
            "0.0148233, 0.0148234, 0.0149471, 0.0150693, 0.0151826, 0.0152772, 0.015363, 0.0154216", \
            "0.0152231, 0.0150365, 0.0151045, 0.0152053, 0.015323, 0.015441, 0.0155583, 0.0156694", \
            "0.0164076, 0.0159373, 0.0159018, 0.0159421, 0.0160279, 0.0161433, 0.0162788, 0.0164192", \
            "0.0188998, 0.0181012, 0.0179094, 0.0178469, 0.0178612, 0.0179431, 0.0180847, 0.0182635", \
            "0.0234193, 0.0223668, 0.0219852, 0.021781, 0.0216907, 0.0217195, 0.0218694, 0.0221225" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00960115, 0.00969027, 0.00984257, 0.00997019, 0.0100599, 0.0101025, 0.0100988, 0.010074", \
            "0.00938827, 0.00942453, 0.0095338, 0.00964914, 0.00976108, 0.00984879, 0.00992107, 0.0101149", \
            "0.00946649, 0.00938279, 0.00944705, 0.00954101, 0.00965625, 0.00976946, 0.00984395, 0.00996706", \
            "0.0100014, 0.00969334, 0.00967523, 0.00971704, 0.00980081, 0.00990912, 0.0100057, 0.010066", \
            "0.0114149, 0.0107741, 0.0106345, 0.010583, 0.0105913, 0.0106533, 0.0107488, 0.0108526", \
            "0.0143421, 0.0133122, 0.0130017, 0.0128169, 0.0127048, 0.0126727, 0.0127109, 0.0128021", \
            "0.0197365, 0.0184218, 0.0179095, 0.0175606, 0.017294, 0.0171326, 0.0170903, 0.0171564" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147655, 0.0149259, 0.0150656, 0.0151434, 0.01518, 0.0151871, 0.0152035, 0.0151943", \
            "0.014467, 0.0145483, 0.0146752, 0.0147744, 0.0148437, 0.0148827, 0.0149091, 0.014914", \
            "0.014478, 0.0144567, 0.0145632, 0.0146718, 0.014771, 0.0148445, 0.0148972, 0.0149219", \
            "0.0149414, 0.0146622, 0.0146947, 0.0147752, 0.01488, 0.0149882, 0.0150922, 0.0151828", \
            "0.0163106, 0.015673, 0.0155698, 0.0155656, 0.0156174, 0.015705, 0.0158124, 0.015921", \
            "0.0191003, 0.0181083, 0.017808, 0.0176687, 0.0176195, 0.0176487, 0.0177381, 0.0178628", \
            "0.0241381, 0.0229172, 0.0223986, 0.0220762, 0.0218778, 0.0218078, 0.0218608, 0.0220126" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00969639, 0.00978837, 0.00994398, 0.0100668, 0.0101328, 0.0101371, 0.0100906, 0.010021", \
            "0.00953921, 0.00957345, 0.00968696, 0.00980277, 0.00990228, 0.00996266, 0.00999268, 0.0101503", \
            "0.00948097, 0.0094537, 0.00955493, 0.0096755, 0.0097995, 0.00988719, 0.0099087, 0.00988366", \
            "0.00968912, 0.0095875, 0.00966035, 0.0097664, 0.0098974, 0.0100242, 0.0101146, 0.010174", \
            "0.0108334, 0.010532, 0.0105296, 0.0105838, 0.010682, 0.0108081, 0.0109353, 0.0110412", \
            "0.0142904, 0.0135665, 0.0134181, 0.0133618, 0.013369, 0.0134334, 0.0135413, 0.0136678", \
            "0.0224805, 0.0210137, 0.0206131, 0.0203665, 0.0201985, 0.0201175, 0.0201251, 0.020204" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157461, 0.0161054, 0.0161772, 0.0162076, 0.0162219, 0.0162207, 0.016297, 0.0163133", \
            "0.0155151, 0.0158074, 0.0159573, 0.0160561, 0.0161203, 0.0161633, 0.0161908, 0.0161874", \
            "0.0156836, 0.0158685, 0.0160211, 0.0161492, 0.0162539, 0.0163374, 0.0164223, 0.0164795", \
            "0.016434, 0.016405, 0.0165117, 0.0166309, 0.0167558, 0.0168684, 0.0169696, 0.0170839", \
            "0.0183151, 0.0179549, 0.0179666, 0.0180349, 0.0181401, 0.018265, 0.0183948, 0.0185262", \
            "0.0222072, 0.0214243, 0.0212918, 0.0212681, 0.0213118, 0.0214136, 0.0215611, 0.0217365", \
            "0.0296799, 0.0284509, 0.0281144, 0.0279587, 0.0279035, 0.0279511, 0.0281007, 0.0283428" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00341084;
      rise_capacitance : 0.00339374;
      rise_capacitance_range (0.00314298, 0.00363755);
      fall_capacitance : 0.00342794;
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
      capacitance : 0.00324533;
      rise_capacitance : 0.00322501;
      rise_capacitance_range (0.00296642, 0.00355436);
      fall_capacitance : 0.00326565;
      fall_capacitance_range (0.00306392, 0.00367899);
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
      capacitance : 0.00283104;
      rise_capacitance : 0.00286416;
      rise_capacitance_range (0.00277595, 0.0029044);
      fall_capacitance : 0.00279792;
      fall_capacitance_range (0.00277241, 0.00286708);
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
