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
            "0.126947, 0.21034, 0.261853, 0.34597, 0.485513, 0.717876, 1.1074", \
            "0.154934, 0.238072, 0.28962, 0.373819, 0.514078, 0.747385, 1.13585", \
            "0.182423, 0.265459, 0.317036, 0.401332, 0.54169, 0.774979, 1.1632", \
            "0.230787, 0.315325, 0.366891, 0.451247, 0.591778, 0.825342, 1.21413", \
            "0.303736, 0.392666, 0.444391, 0.528676, 0.669057, 0.902548, 1.29139", \
            "0.4053, 0.503575, 0.555758, 0.6399, 0.780076, 1.01342, 1.40192", \
            "0.540892, 0.656088, 0.710328, 0.794869, 0.934832, 1.16795, 1.55647" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375527, 0.134813, 0.206459, 0.326776, 0.529129, 0.866741, 1.4296", \
            "0.0375141, 0.134811, 0.20645, 0.326721, 0.529077, 0.866686, 1.42953", \
            "0.0379361, 0.13486, 0.20648, 0.326739, 0.529045, 0.866671, 1.42954", \
            "0.0418262, 0.135922, 0.206919, 0.326835, 0.529072, 0.866706, 1.42946", \
            "0.0505418, 0.13989, 0.209315, 0.328132, 0.529664, 0.866829, 1.42951", \
            "0.0651959, 0.148592, 0.214871, 0.33111, 0.531306, 0.867985, 1.43009", \
            "0.0846685, 0.166103, 0.226925, 0.337942, 0.534747, 0.86999, 1.43184" \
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
            "0.147386, 0.184497, 0.211088, 0.243763, 0.294219, 0.375403, 0.509259, 0.734052", \
            "0.172229, 0.209173, 0.235789, 0.268504, 0.318989, 0.400777, 0.535478, 0.759141", \
            "0.196811, 0.233686, 0.260355, 0.293126, 0.343665, 0.425527, 0.560331, 0.784126", \
            "0.241728, 0.280101, 0.307205, 0.340193, 0.39087, 0.472823, 0.607708, 0.831582", \
            "0.30949, 0.351616, 0.380385, 0.414607, 0.466194, 0.548699, 0.68356, 0.907357", \
            "0.403522, 0.452241, 0.483915, 0.520163, 0.573149, 0.656234, 0.79147, 1.0156", \
            "0.52634, 0.585105, 0.622114, 0.66239, 0.71842, 0.80315, 0.938858, 1.16296" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377991, 0.0648504, 0.0906806, 0.127028, 0.188762, 0.294883, 0.474616, 0.77614", \
            "0.0378145, 0.0649323, 0.0906259, 0.127005, 0.18873, 0.294869, 0.474596, 0.775942", \
            "0.0379123, 0.0650914, 0.0907145, 0.126993, 0.188727, 0.294867, 0.474611, 0.776048", \
            "0.0415872, 0.0674775, 0.0924094, 0.128009, 0.189226, 0.295046, 0.474609, 0.775907", \
            "0.0497603, 0.0750851, 0.0990635, 0.133607, 0.193438, 0.297527, 0.475812, 0.776183", \
            "0.0634866, 0.0885915, 0.111019, 0.14345, 0.200693, 0.302556, 0.479061, 0.778501", \
            "0.0825046, 0.109844, 0.131145, 0.160987, 0.214084, 0.311372, 0.484048, 0.781601" \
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
            "0.12332, 0.168401, 0.206671, 0.258086, 0.342063, 0.481799, 0.714333, 1.10333", \
            "0.152655, 0.197466, 0.235667, 0.28715, 0.371287, 0.511451, 0.744644, 1.13297", \
            "0.182852, 0.227501, 0.265658, 0.317178, 0.401417, 0.541705, 0.774902, 1.163", \
            "0.236467, 0.282495, 0.320682, 0.372107, 0.456328, 0.596743, 0.830217, 1.2189", \
            "0.312907, 0.363533, 0.402239, 0.453656, 0.537796, 0.677984, 0.911298, 1.29999", \
            "0.414871, 0.474808, 0.515582, 0.567164, 0.650764, 0.790629, 1.02382, 1.41219", \
            "0.547667, 0.620985, 0.667964, 0.72193, 0.805566, 0.944792, 1.17749, 1.5658" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376825, 0.0847795, 0.134832, 0.206512, 0.326794, 0.529146, 0.866805, 1.42958", \
            "0.0376619, 0.0847937, 0.134814, 0.206466, 0.326745, 0.529052, 0.866717, 1.42963", \
            "0.0379118, 0.0848977, 0.134874, 0.206481, 0.326737, 0.529043, 0.866669, 1.42953", \
            "0.0433884, 0.087338, 0.136066, 0.206909, 0.326811, 0.529073, 0.866656, 1.42949", \
            "0.0552313, 0.0947911, 0.140602, 0.209677, 0.328288, 0.529762, 0.866817, 1.42952", \
            "0.072303, 0.110515, 0.151274, 0.215875, 0.331378, 0.53151, 0.86828, 1.43035", \
            "0.0931609, 0.135666, 0.172394, 0.230436, 0.339076, 0.534939, 0.870221, 1.43201" \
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
            "0.154272, 0.191526, 0.218122, 0.25077, 0.301154, 0.38248, 0.516416, 0.741036", \
            "0.179624, 0.216534, 0.243132, 0.275814, 0.326256, 0.407981, 0.542594, 0.765989", \
            "0.208055, 0.244836, 0.271468, 0.304212, 0.354718, 0.436534, 0.571303, 0.795087", \
            "0.262351, 0.300398, 0.327386, 0.360394, 0.411128, 0.493129, 0.628066, 0.85192", \
            "0.340978, 0.383851, 0.41249, 0.446502, 0.497954, 0.580452, 0.715339, 0.939389", \
            "0.443584, 0.494975, 0.527169, 0.563217, 0.615645, 0.698215, 0.833301, 1.0577", \
            "0.574122, 0.636993, 0.675821, 0.716868, 0.772569, 0.856262, 0.991088, 1.21473" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037844, 0.0648849, 0.090693, 0.127086, 0.188823, 0.294994, 0.474705, 0.776148", \
            "0.037761, 0.0649751, 0.0906264, 0.126997, 0.188741, 0.294841, 0.474569, 0.776026", \
            "0.037873, 0.0651135, 0.0907004, 0.127034, 0.188783, 0.294878, 0.474565, 0.775926", \
            "0.0418892, 0.0672485, 0.0920576, 0.127829, 0.189163, 0.295031, 0.474633, 0.776026", \
            "0.053906, 0.0772462, 0.100079, 0.133949, 0.193463, 0.297582, 0.475695, 0.776157", \
            "0.0714475, 0.0952035, 0.115519, 0.145921, 0.201605, 0.302735, 0.479326, 0.778939", \
            "0.0928658, 0.120536, 0.140482, 0.167794, 0.217761, 0.312565, 0.484188, 0.781775" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00549293, 0.00595794, 0.00604996, 0.00609904, 0.00613667, 0.00616415, 0.00625382", \
            "0.00528785, 0.00569657, 0.00580155, 0.00588003, 0.00592887, 0.00602085, 0.00627061", \
            "0.00518104, 0.00553444, 0.00564686, 0.00574826, 0.00582427, 0.00586412, 0.0060018", \
            "0.00510286, 0.00537338, 0.00548533, 0.00560088, 0.00570036, 0.00576786, 0.00562498", \
            "0.00524333, 0.00537933, 0.00547016, 0.00558038, 0.00569513, 0.00580646, 0.00594773", \
            "0.00585217, 0.00578173, 0.0058386, 0.00592284, 0.00602845, 0.00614525, 0.00628605", \
            "0.0073093, 0.00695299, 0.00695838, 0.00700278, 0.00708178, 0.0071946, 0.00734547" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105235, 0.010819, 0.0109244, 0.0109768, 0.0110144, 0.0110257, 0.0110125, 0.0109928", \
            "0.0104197, 0.010686, 0.0108011, 0.0108673, 0.0109115, 0.0109447, 0.0109615, 0.0109439", \
            "0.0103578, 0.0105818, 0.010705, 0.0107885, 0.0108514, 0.010904, 0.0109434, 0.0109243", \
            "0.0103223, 0.0104832, 0.0106071, 0.0107087, 0.0107991, 0.0108843, 0.0109633, 0.0110203", \
            "0.0105023, 0.0105472, 0.0106462, 0.0107457, 0.0108513, 0.0109629, 0.0110727, 0.011154", \
            "0.011164, 0.0110202, 0.0110667, 0.0111407, 0.0112407, 0.0113667, 0.0115064, 0.0116268", \
            "0.0126276, 0.0122437, 0.0122094, 0.012235, 0.0123067, 0.0124277, 0.0125874, 0.012751" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00613044, 0.00643338, 0.00657424, 0.00664356, 0.0066699, 0.00667829, 0.00666312, 0.00674832", \
            "0.00593878, 0.00618821, 0.00631671, 0.00640799, 0.00646997, 0.00650409, 0.00657599, 0.0068083", \
            "0.00582987, 0.00602188, 0.0061415, 0.0062425, 0.00633304, 0.00639589, 0.00641926, 0.00653109", \
            "0.00580081, 0.00591193, 0.00601272, 0.00611133, 0.0062147, 0.00630198, 0.00635036, 0.00616147", \
            "0.00604036, 0.00603873, 0.00610243, 0.00617933, 0.00627748, 0.00637955, 0.0064744, 0.00655383", \
            "0.0068018, 0.00662316, 0.00662938, 0.00666884, 0.00673861, 0.00683167, 0.00693439, 0.00704334", \
            "0.00848416, 0.00806623, 0.00799277, 0.00797462, 0.0079976, 0.008059, 0.00815413, 0.00827557" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103061, 0.0106165, 0.0107142, 0.0107459, 0.0107494, 0.010734, 0.0106913, 0.0106748", \
            "0.0100686, 0.0103322, 0.0104377, 0.0104878, 0.0105077, 0.0105124, 0.0105067, 0.0104873", \
            "0.00998065, 0.0101859, 0.0102959, 0.0103666, 0.0104109, 0.0104377, 0.0104521, 0.0104217", \
            "0.00990265, 0.0100412, 0.0101561, 0.0102533, 0.0103371, 0.0104066, 0.0104601, 0.0104833", \
            "0.0101359, 0.0101114, 0.0101913, 0.0102801, 0.0103771, 0.0104765, 0.0105684, 0.0106347", \
            "0.0109204, 0.0106669, 0.010681, 0.010735, 0.0108185, 0.0109251, 0.0110385, 0.0111319", \
            "0.0125894, 0.0120752, 0.0119896, 0.0119817, 0.0120249, 0.0121169, 0.0122426, 0.0123692" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0033905;
      rise_capacitance : 0.00338563;
      rise_capacitance_range (0.00322123, 0.00356487);
      fall_capacitance : 0.00339536;
      fall_capacitance_range (0.00327505, 0.00350209);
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
      capacitance : 0.00321074;
      rise_capacitance : 0.00317531;
      rise_capacitance_range (0.00302487, 0.00338254);
      fall_capacitance : 0.00324616;
      fall_capacitance_range (0.00302542, 0.00350293);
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
