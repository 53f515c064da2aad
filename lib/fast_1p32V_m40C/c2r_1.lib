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
    cell_leakage_power : 304.827;
    leakage_power () {
      value : 314.862;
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
      value : 343.387;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 299.604;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 278.438;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 371.643;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 276.988;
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
            "0.114752, 0.144779, 0.168323, 0.198238, 0.24547, 0.323145, 0.451011, 0.664134", \
            "0.138116, 0.168044, 0.191513, 0.221399, 0.268651, 0.346268, 0.474773, 0.688477", \
            "0.161043, 0.191047, 0.214536, 0.244435, 0.291711, 0.369383, 0.497938, 0.711548", \
            "0.198738, 0.230276, 0.254315, 0.284548, 0.331939, 0.409625, 0.538272, 0.752119", \
            "0.254175, 0.288625, 0.31386, 0.344691, 0.392392, 0.470206, 0.59893, 0.812621", \
            "0.331065, 0.3703, 0.398114, 0.430576, 0.479131, 0.557105, 0.685724, 0.899646", \
            "0.43476, 0.48049, 0.512939, 0.549263, 0.600678, 0.680204, 0.809745, 1.02449" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330915, 0.0598762, 0.0864121, 0.124544, 0.189501, 0.300546, 0.487505, 0.800008", \
            "0.0330859, 0.0599266, 0.0864415, 0.124555, 0.189482, 0.300479, 0.487442, 0.800039", \
            "0.0339381, 0.0604265, 0.0867308, 0.124726, 0.189559, 0.300497, 0.487416, 0.799954", \
            "0.0378844, 0.0638061, 0.0893972, 0.126549, 0.19058, 0.300879, 0.487458, 0.799954", \
            "0.0451408, 0.0708064, 0.0949713, 0.130741, 0.193322, 0.302625, 0.488478, 0.800368", \
            "0.0553637, 0.0822638, 0.10535, 0.138822, 0.198621, 0.305409, 0.489947, 0.801543", \
            "0.0678578, 0.0980533, 0.121578, 0.153266, 0.209374, 0.311925, 0.493401, 0.803459" \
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
            "0.11001, 0.134223, 0.151717, 0.172632, 0.203962, 0.253558, 0.333658, 0.466268", \
            "0.13154, 0.155606, 0.173086, 0.194028, 0.225389, 0.274931, 0.355519, 0.48883", \
            "0.152593, 0.176787, 0.194348, 0.215363, 0.246787, 0.296379, 0.37698, 0.510194", \
            "0.186606, 0.212506, 0.230891, 0.252509, 0.284401, 0.334187, 0.414831, 0.548118", \
            "0.235527, 0.264169, 0.284094, 0.306936, 0.339868, 0.39041, 0.471426, 0.604813", \
            "0.300973, 0.333871, 0.356407, 0.381478, 0.416382, 0.468328, 0.550039, 0.683689", \
            "0.38263, 0.421617, 0.448257, 0.477334, 0.516223, 0.571504, 0.655509, 0.790752" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288241, 0.0459088, 0.0616431, 0.083508, 0.120429, 0.184001, 0.292599, 0.475828", \
            "0.028807, 0.0459659, 0.0616602, 0.0835561, 0.120386, 0.184005, 0.292561, 0.475892", \
            "0.029695, 0.0465926, 0.0620809, 0.0837665, 0.120472, 0.184031, 0.292549, 0.475905", \
            "0.033634, 0.0504219, 0.0653563, 0.0864078, 0.122398, 0.185094, 0.292935, 0.475959", \
            "0.0403107, 0.0572704, 0.0719166, 0.092107, 0.12695, 0.188359, 0.294976, 0.4769", \
            "0.0499685, 0.0678941, 0.0823125, 0.101603, 0.134687, 0.193888, 0.298432, 0.479001", \
            "0.0618373, 0.0822327, 0.0972814, 0.116309, 0.147697, 0.203926, 0.305168, 0.483009" \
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
            "0.113663, 0.143712, 0.167263, 0.197163, 0.244355, 0.321856, 0.449956, 0.66312", \
            "0.13901, 0.168932, 0.192385, 0.222246, 0.269457, 0.347038, 0.475482, 0.689088", \
            "0.16574, 0.195563, 0.218983, 0.248827, 0.296052, 0.373664, 0.502166, 0.715726", \
            "0.209311, 0.240886, 0.264838, 0.295001, 0.342253, 0.419817, 0.548344, 0.762065", \
            "0.269697, 0.304995, 0.330239, 0.360881, 0.408368, 0.48611, 0.614821, 0.828361", \
            "0.351708, 0.392468, 0.420884, 0.453336, 0.501498, 0.579038, 0.707433, 0.921367", \
            "0.463494, 0.511025, 0.544688, 0.581778, 0.633146, 0.712008, 0.840861, 1.05514" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330727, 0.059789, 0.0864221, 0.124556, 0.189527, 0.300528, 0.487457, 0.800206", \
            "0.0330446, 0.0599747, 0.086431, 0.124555, 0.189481, 0.300484, 0.48744, 0.799936", \
            "0.0338436, 0.0602514, 0.0867057, 0.124703, 0.189553, 0.300478, 0.487417, 0.799949", \
            "0.0395484, 0.0646363, 0.0899133, 0.126828, 0.190707, 0.300858, 0.487447, 0.79993", \
            "0.0485121, 0.073385, 0.0967248, 0.131651, 0.193867, 0.303005, 0.48875, 0.800452", \
            "0.0600865, 0.0869967, 0.109111, 0.141155, 0.199682, 0.305782, 0.490295, 0.802", \
            "0.0732568, 0.104049, 0.127301, 0.157874, 0.212064, 0.312777, 0.493369, 0.803432" \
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
            "0.115386, 0.139637, 0.157139, 0.178041, 0.209347, 0.258816, 0.338973, 0.471814", \
            "0.140182, 0.164259, 0.181738, 0.202666, 0.234002, 0.283511, 0.364042, 0.497207", \
            "0.166761, 0.190869, 0.208405, 0.229396, 0.260807, 0.310387, 0.390959, 0.524183", \
            "0.209983, 0.235979, 0.25432, 0.275908, 0.307731, 0.357495, 0.438193, 0.571564", \
            "0.268227, 0.297922, 0.318093, 0.340942, 0.373707, 0.424088, 0.505141, 0.63862", \
            "0.344602, 0.379452, 0.40295, 0.428501, 0.463383, 0.51489, 0.596122, 0.7296", \
            "0.443826, 0.485158, 0.513411, 0.543788, 0.583474, 0.638529, 0.721645, 0.855992" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288472, 0.0459255, 0.0616544, 0.0835523, 0.120449, 0.184052, 0.292587, 0.475963", \
            "0.0287126, 0.0460036, 0.0617292, 0.0834681, 0.120426, 0.184002, 0.292575, 0.475871", \
            "0.029397, 0.0463625, 0.0619807, 0.0837457, 0.120525, 0.184037, 0.292545, 0.475876", \
            "0.0350627, 0.0511722, 0.0658514, 0.0865644, 0.12242, 0.18502, 0.292891, 0.475895", \
            "0.0444196, 0.06066, 0.0742646, 0.0936019, 0.127686, 0.188696, 0.29524, 0.477233", \
            "0.0559786, 0.073953, 0.0876269, 0.105641, 0.137055, 0.194815, 0.298657, 0.479153", \
            "0.0690172, 0.0901578, 0.105114, 0.12324, 0.152797, 0.206554, 0.305715, 0.482669" \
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
            "0.117876, 0.14796, 0.171511, 0.201372, 0.248462, 0.325845, 0.453533, 0.666273", \
            "0.136991, 0.166889, 0.19034, 0.220185, 0.267349, 0.34483, 0.473229, 0.686884", \
            "0.14988, 0.180098, 0.203603, 0.233485, 0.280703, 0.358277, 0.486711, 0.700269", \
            "0.168475, 0.199617, 0.223622, 0.253862, 0.301439, 0.379155, 0.507664, 0.721339", \
            "0.193947, 0.227103, 0.252056, 0.282901, 0.33074, 0.408664, 0.537446, 0.751225", \
            "0.223211, 0.260767, 0.288228, 0.321017, 0.370435, 0.449344, 0.578409, 0.792263", \
            "0.246844, 0.291028, 0.323329, 0.360419, 0.413888, 0.496719, 0.629776, 0.846695" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0331269, 0.0599097, 0.0863844, 0.124498, 0.189489, 0.300488, 0.487448, 0.800032", \
            "0.033078, 0.0598354, 0.0864587, 0.124568, 0.189511, 0.300481, 0.487447, 0.799915", \
            "0.0342168, 0.0606632, 0.0867979, 0.12475, 0.189563, 0.300516, 0.487428, 0.799956", \
            "0.0360383, 0.0626616, 0.0886331, 0.126287, 0.190642, 0.301087, 0.487574, 0.799933", \
            "0.0408101, 0.0675664, 0.0929295, 0.129531, 0.192736, 0.302354, 0.488488, 0.800484", \
            "0.0515991, 0.079168, 0.103818, 0.138962, 0.20008, 0.307221, 0.491041, 0.801726", \
            "0.070337, 0.100259, 0.125461, 0.159366, 0.218264, 0.323025, 0.50451, 0.811388" \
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
            "0.0725179, 0.0919182, 0.106662, 0.125331, 0.15481, 0.203136, 0.282833, 0.415547", \
            "0.104218, 0.123682, 0.138564, 0.157316, 0.186818, 0.235204, 0.315279, 0.448332", \
            "0.133489, 0.153756, 0.168819, 0.187658, 0.2172, 0.265585, 0.345668, 0.478714", \
            "0.176692, 0.199719, 0.215924, 0.235426, 0.265297, 0.313749, 0.393754, 0.526871", \
            "0.237202, 0.264244, 0.28249, 0.30342, 0.33421, 0.383048, 0.463162, 0.596203", \
            "0.322482, 0.354922, 0.376382, 0.399948, 0.432794, 0.482744, 0.563297, 0.69659", \
            "0.447193, 0.486193, 0.512262, 0.540219, 0.577311, 0.630389, 0.712794, 0.847421" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206783, 0.0365612, 0.0522416, 0.0745954, 0.112671, 0.17794, 0.288045, 0.472249", \
            "0.0207756, 0.0366449, 0.0521619, 0.0745241, 0.112674, 0.177919, 0.288004, 0.472191", \
            "0.0231337, 0.0378096, 0.0529262, 0.0749378, 0.112781, 0.177944, 0.288002, 0.472282", \
            "0.0287019, 0.0431329, 0.0571472, 0.0778938, 0.11461, 0.178748, 0.28826, 0.472286", \
            "0.0368064, 0.0515757, 0.0647438, 0.0840063, 0.118889, 0.181269, 0.289479, 0.47291", \
            "0.0462203, 0.0627849, 0.0759305, 0.0939881, 0.12645, 0.186047, 0.292118, 0.474217", \
            "0.0567461, 0.0760615, 0.0902424, 0.108097, 0.138487, 0.194716, 0.297247, 0.477195" \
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
            "0.0749807, 0.0939622, 0.108498, 0.127081, 0.156611, 0.205241, 0.285518, 0.418969", \
            "0.106681, 0.12561, 0.140289, 0.15896, 0.188548, 0.237255, 0.31794, 0.451845", \
            "0.136573, 0.156134, 0.170935, 0.189663, 0.219292, 0.268025, 0.34872, 0.48267", \
            "0.181417, 0.203417, 0.219127, 0.238347, 0.268177, 0.316929, 0.397566, 0.531609", \
            "0.244716, 0.270382, 0.287825, 0.308146, 0.338592, 0.38753, 0.468229, 0.602162", \
            "0.335486, 0.366046, 0.386313, 0.408786, 0.440716, 0.490344, 0.571339, 0.705583", \
            "0.470776, 0.50741, 0.531903, 0.558275, 0.593686, 0.64566, 0.728238, 0.864113" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204028, 0.0370356, 0.0536178, 0.0773389, 0.1169, 0.183229, 0.293907, 0.478367", \
            "0.0206171, 0.0369783, 0.0536292, 0.077324, 0.116885, 0.18322, 0.293891, 0.478281", \
            "0.0226721, 0.0383101, 0.0542292, 0.0775286, 0.116947, 0.183204, 0.293857, 0.478325", \
            "0.0286408, 0.0433948, 0.0581909, 0.0804013, 0.118552, 0.18389, 0.294079, 0.478299", \
            "0.0375996, 0.0521594, 0.0659398, 0.0867043, 0.123245, 0.186866, 0.295566, 0.479057", \
            "0.0503066, 0.0654475, 0.0787112, 0.0977655, 0.132029, 0.193412, 0.300291, 0.482343", \
            "0.0682105, 0.0849236, 0.0984673, 0.116737, 0.148812, 0.207053, 0.311016, 0.490881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00928741, 0.00936133, 0.00951311, 0.00965261, 0.00976649, 0.00984922, 0.00987998, 0.00990271", \
            "0.00911753, 0.00915393, 0.00927021, 0.00939691, 0.00952524, 0.00962722, 0.00972895, 0.00997924", \
            "0.00913944, 0.00909569, 0.00917857, 0.00928904, 0.00942054, 0.00954525, 0.00963599, 0.00978518", \
            "0.00950396, 0.00929549, 0.00930683, 0.00937518, 0.00948339, 0.00961363, 0.00973204, 0.00983133", \
            "0.0106893, 0.0102049, 0.0101156, 0.010102, 0.0101429, 0.0102311, 0.0103534, 0.0104939", \
            "0.0133289, 0.0124924, 0.0122541, 0.0121221, 0.012058, 0.012067, 0.0121413, 0.0122717", \
            "0.0182765, 0.0171397, 0.016726, 0.0164532, 0.01626, 0.0161678, 0.016192, 0.0163237" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152299, 0.0153681, 0.0155034, 0.0155961, 0.015663, 0.0157235, 0.0157651, 0.015817", \
            "0.0150621, 0.0151466, 0.0152801, 0.0153912, 0.0154808, 0.0155505, 0.0156096, 0.015633", \
            "0.015093, 0.0150904, 0.0152089, 0.0153277, 0.0154387, 0.015531, 0.0156146, 0.0156716", \
            "0.0154765, 0.0153005, 0.0153641, 0.0154612, 0.0155767, 0.0156914, 0.0158073, 0.0159167", \
            "0.016657, 0.0161954, 0.0161569, 0.0161937, 0.0162763, 0.0163877, 0.0165199, 0.0166594", \
            "0.0191434, 0.0183618, 0.0181676, 0.0181006, 0.0181097, 0.0181852, 0.0183214, 0.0184951", \
            "0.0236847, 0.022648, 0.0222632, 0.0220522, 0.0219525, 0.0219693, 0.0221064, 0.0223461" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101278, 0.0102014, 0.0103483, 0.0104752, 0.0105656, 0.0106199, 0.0106187, 0.0106042", \
            "0.0099192, 0.00995081, 0.0100573, 0.0101717, 0.0102839, 0.0103675, 0.0104357, 0.0106451", \
            "0.00998195, 0.00990406, 0.00996753, 0.0100608, 0.0101758, 0.0102856, 0.0103666, 0.0105065", \
            "0.0105045, 0.0102071, 0.0101861, 0.010227, 0.0103095, 0.010416, 0.0105112, 0.0105737", \
            "0.0118984, 0.0112795, 0.0111398, 0.0110872, 0.0110929, 0.0111509, 0.011245, 0.0113472", \
            "0.0148067, 0.013808, 0.0134983, 0.0133111, 0.0131953, 0.0131584, 0.0131926, 0.0132821", \
            "0.0202205, 0.0189165, 0.0184011, 0.0180463, 0.0177712, 0.0175985, 0.0175456, 0.017606" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150136, 0.0151507, 0.0152842, 0.0153598, 0.015397, 0.0154044, 0.0154246, 0.0154248", \
            "0.014712, 0.0147846, 0.0149063, 0.0150025, 0.0150703, 0.015109, 0.0151337, 0.015127", \
            "0.014719, 0.0146918, 0.0147937, 0.0148988, 0.0149956, 0.0150676, 0.0151192, 0.0151433", \
            "0.0151828, 0.0149061, 0.0149327, 0.0150099, 0.0151112, 0.0152141, 0.0153139, 0.0154018", \
            "0.0165402, 0.015917, 0.0158109, 0.0158028, 0.0158506, 0.0159339, 0.016037, 0.0161421", \
            "0.0193326, 0.0183594, 0.0180573, 0.0179133, 0.0178583, 0.0178798, 0.0179637, 0.018083", \
            "0.0243962, 0.0231894, 0.0226686, 0.0223395, 0.0221317, 0.0220496, 0.0220903, 0.0222293" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102269, 0.0103067, 0.0104527, 0.0105606, 0.0106019, 0.0105767, 0.0104998, 0.0104112", \
            "0.0100768, 0.0100975, 0.0101978, 0.0102994, 0.01038, 0.0104088, 0.0104071, 0.0105471", \
            "0.00998623, 0.00994197, 0.010032, 0.0101415, 0.0102533, 0.0103281, 0.0103323, 0.0103122", \
            "0.010154, 0.0100532, 0.0101177, 0.0102153, 0.010339, 0.0104546, 0.0105303, 0.0105748", \
            "0.0112574, 0.0109676, 0.0109613, 0.0110111, 0.0111049, 0.0112226, 0.0113404, 0.0114393", \
            "0.0146567, 0.0139654, 0.013817, 0.0137585, 0.0137614, 0.0138215, 0.0139227, 0.0140421", \
            "0.0227751, 0.0213726, 0.0209779, 0.0207314, 0.0205616, 0.0204752, 0.0204774, 0.020552" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161994, 0.0165046, 0.0165419, 0.0165297, 0.0165194, 0.016507, 0.0165739, 0.0165905", \
            "0.0159729, 0.0162209, 0.0163489, 0.0164214, 0.0164601, 0.0164792, 0.0164851, 0.0164724", \
            "0.0160811, 0.0162714, 0.0164101, 0.0165214, 0.016606, 0.0166616, 0.0167218, 0.0167567", \
            "0.0168282, 0.0167924, 0.01689, 0.0169974, 0.0171091, 0.0172014, 0.0172811, 0.0173731", \
            "0.0186776, 0.0183261, 0.0183321, 0.0183931, 0.0184893, 0.0186005, 0.0187134, 0.0188263", \
            "0.0225472, 0.0217873, 0.0216511, 0.0216214, 0.0216577, 0.0217495, 0.0218853, 0.0220448", \
            "0.030018, 0.0288165, 0.0284792, 0.0283178, 0.0282551, 0.0282928, 0.0284316, 0.0286598" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00341941;
      rise_capacitance : 0.00339162;
      rise_capacitance_range (0.00315181, 0.00367095);
      fall_capacitance : 0.0034472;
      fall_capacitance_range (0.00323743, 0.00362779);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00277253, -0.00278083, -0.00278257, -0.00278348, -0.00278367, -0.00278386, -0.00278393" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00277133, 0.00277038, 0.00276994, 0.00276939, 0.00276955, 0.00276964, 0.00276974" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00261343, -0.00267357, -0.00268081, -0.0026847, -0.00268606, -0.00268651, -0.00268582" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00270679, 0.00268552, 0.00268274, 0.00268048, 0.00267921, 0.00267817, 0.00267747" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00198348, -0.00200251, -0.00200547, -0.00199771, -0.00197961, -0.00194905, -0.00190755" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00294674, 0.00294902, 0.00295045, 0.00295369, 0.00296057, 0.00297436, 0.0029988" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00245563, -0.00254919, -0.00257045, -0.00258934, -0.00260544, -0.00261956, -0.00263202" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00310401, 0.00308567, 0.00309448, 0.00309269, 0.00309346, 0.00309442, 0.00309625" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00322815;
      rise_capacitance : 0.00321517;
      rise_capacitance_range (0.00295627, 0.00355164);
      fall_capacitance : 0.00324113;
      fall_capacitance_range (0.00306523, 0.00366734);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00214368, -0.00214889, -0.00214958, -0.00214941, -0.00214854, -0.00214741, -0.00214537" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00229106, 0.00229313, 0.00229309, 0.00229303, 0.00229388, 0.0022951, 0.00229709" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00190609, -0.00191048, -0.00191112, -0.00191084, -0.00190999, -0.00190889, -0.00190719" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00224139, 0.00221523, 0.00221216, 0.00220977, 0.00220836, 0.00220797, 0.00220865" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00136097, -0.00137878, -0.00137834, -0.00137011, -0.00135166, -0.00131888, -0.00127204" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00219404, 0.00220037, 0.00220271, 0.00220725, 0.0022171, 0.00223614, 0.00226901" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00160131, -0.00163081, -0.001638, -0.00164425, -0.00164948, -0.00165372, -0.00165715" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00214947, 0.00216877, 0.0021795, 0.0021822, 0.00218316, 0.00218381, 0.00218413" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00289646;
      rise_capacitance : 0.00294191;
      rise_capacitance_range (0.00286858, 0.00300904);
      fall_capacitance : 0.00285101;
      fall_capacitance_range (0.00278276, 0.00289598);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00156447, -0.00156938, -0.00157015, -0.00157046, -0.00157056, -0.00157064, -0.00157066" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00157784, 0.00156983, 0.00156805, 0.00156755, 0.00156839, 0.00157089, 0.00157506" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00139919, -0.00140182, -0.00140089, -0.0013985, -0.00139487, -0.00138976, -0.00138354" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00157944, 0.00157268, 0.00157134, 0.00157135, 0.00157296, 0.00157628, 0.00158113" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00141393, -0.00141807, -0.0014185, -0.00141867, -0.00141878, -0.00141877, -0.00141877" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00156584, 0.00155812, 0.00155559, 0.00155341, 0.00155151, 0.00154987, 0.00154862" \
          );
        }
      }
    }
  }
}
