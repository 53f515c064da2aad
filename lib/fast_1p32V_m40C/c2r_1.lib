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
  cell (c2r_1) {
    area : 25.4016;
    cell_footprint : "c2r";
    cell_leakage_power : 150.699;
    leakage_power () {
      value : 108.15;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 153.417;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 87.8752;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 161.721;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 215.612;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 88.4352;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 189.996;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 202.346;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 68.46;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 230.976;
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111065, 0.185844, 0.255822, 0.352414, 0.512261, 0.779225, 1.22599, 1.9685", \
            "0.133963, 0.208664, 0.278943, 0.375966, 0.535898, 0.803248, 1.24805, 1.99086", \
            "0.154166, 0.229254, 0.299748, 0.39697, 0.557128, 0.824754, 1.27045, 2.01242", \
            "0.185285, 0.261027, 0.331746, 0.429091, 0.589437, 0.857366, 1.30343, 2.04597", \
            "0.227866, 0.30544, 0.37602, 0.473419, 0.633909, 0.901906, 1.34822, 2.09102", \
            "0.280274, 0.362806, 0.433768, 0.531308, 0.691987, 0.960367, 1.40695, 2.15018", \
            "0.337128, 0.430784, 0.503849, 0.602672, 0.764778, 1.03454, 1.48222, 2.22637" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0452775, 0.141025, 0.239801, 0.378273, 0.60762, 0.991687, 1.63173, 2.69906", \
            "0.0454758, 0.141053, 0.239786, 0.37823, 0.607536, 0.991713, 1.63199, 2.69919", \
            "0.0468227, 0.141279, 0.239827, 0.378227, 0.60754, 0.991608, 1.63185, 2.69906", \
            "0.0497869, 0.142361, 0.24039, 0.378517, 0.607532, 0.991591, 1.63179, 2.69899", \
            "0.0562458, 0.144425, 0.241181, 0.37904, 0.607984, 0.991853, 1.63179, 2.69902", \
            "0.0668671, 0.149516, 0.243723, 0.38012, 0.608486, 0.992378, 1.63224, 2.69918", \
            "0.0810056, 0.160143, 0.250006, 0.383946, 0.611364, 0.994164, 1.63326, 2.69984" \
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
            "0.127938, 0.179339, 0.221872, 0.278828, 0.372314, 0.527316, 0.787011, 1.21886", \
            "0.149001, 0.200408, 0.243029, 0.300168, 0.39355, 0.549364, 0.809067, 1.24108", \
            "0.17055, 0.222277, 0.265037, 0.322266, 0.415656, 0.571308, 0.830174, 1.26222", \
            "0.207562, 0.261083, 0.304296, 0.361678, 0.455201, 0.611115, 0.870721, 1.30261", \
            "0.26369, 0.320714, 0.364848, 0.422655, 0.516378, 0.672301, 0.931782, 1.36366", \
            "0.345196, 0.408166, 0.454112, 0.512839, 0.607034, 0.763299, 1.023, 1.45498", \
            "0.461409, 0.534249, 0.583986, 0.645049, 0.740983, 0.898793, 1.16002, 1.59337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381578, 0.0901666, 0.143897, 0.220767, 0.349884, 0.567708, 0.931431, 1.53777", \
            "0.0382643, 0.0901688, 0.143879, 0.220713, 0.349892, 0.567628, 0.93153, 1.53773", \
            "0.0389853, 0.0903587, 0.14395, 0.220747, 0.3499, 0.567602, 0.931426, 1.53759", \
            "0.0424426, 0.0924147, 0.14513, 0.221377, 0.350072, 0.5676, 0.931479, 1.53761", \
            "0.0487036, 0.0970047, 0.148325, 0.223373, 0.351178, 0.568087, 0.931628, 1.53756", \
            "0.0578929, 0.104569, 0.153835, 0.227115, 0.353275, 0.569239, 0.932319, 1.53778", \
            "0.0696256, 0.116259, 0.163101, 0.233743, 0.357562, 0.571929, 0.933907, 1.53899" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&RESET_B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109738, 0.184265, 0.253994, 0.350476, 0.510019, 0.777156, 1.22379, 1.96646", \
            "0.134877, 0.209303, 0.27944, 0.376322, 0.536098, 0.803326, 1.24811, 1.99082", \
            "0.15831, 0.233046, 0.303395, 0.4005, 0.560512, 0.828021, 1.27359, 2.01541", \
            "0.192674, 0.268083, 0.338788, 0.436007, 0.596197, 0.863963, 1.31005, 2.05271", \
            "0.238584, 0.315537, 0.385949, 0.483349, 0.64389, 0.911767, 1.35786, 2.10067", \
            "0.294598, 0.37682, 0.447312, 0.544631, 0.7052, 0.973614, 1.42026, 2.16329", \
            "0.357222, 0.451703, 0.524064, 0.622355, 0.784039, 1.05355, 1.5012, 2.2455" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0452609, 0.141068, 0.239833, 0.378268, 0.607585, 0.991768, 1.63176, 2.69906", \
            "0.0455079, 0.141074, 0.239793, 0.37823, 0.60753, 0.991607, 1.63196, 2.69919", \
            "0.0471656, 0.141291, 0.23983, 0.378229, 0.607527, 0.991589, 1.63175, 2.69903", \
            "0.0505609, 0.142695, 0.240628, 0.37862, 0.607542, 0.991601, 1.63176, 2.69902", \
            "0.0582054, 0.144635, 0.241379, 0.379387, 0.60836, 0.991899, 1.63167, 2.69893", \
            "0.0699624, 0.150014, 0.243757, 0.380189, 0.608734, 0.992822, 1.63259, 2.69923", \
            "0.0847835, 0.16168, 0.250154, 0.383683, 0.611113, 0.994151, 1.63359, 2.70025" \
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
            "0.136888, 0.188357, 0.230754, 0.287601, 0.38069, 0.535542, 0.795962, 1.22794", \
            "0.160468, 0.211726, 0.254226, 0.31126, 0.404505, 0.560172, 0.819427, 1.2515", \
            "0.187427, 0.238963, 0.281641, 0.338797, 0.432146, 0.587839, 0.846802, 1.27879", \
            "0.233626, 0.287157, 0.330337, 0.38776, 0.481365, 0.637376, 0.89704, 1.32909", \
            "0.299803, 0.357193, 0.401163, 0.458956, 0.552897, 0.70896, 0.968677, 1.40093", \
            "0.393343, 0.45794, 0.50362, 0.561962, 0.655899, 0.812208, 1.07224, 1.50442", \
            "0.528862, 0.605015, 0.65493, 0.715425, 0.810577, 0.967754, 1.22859, 1.66193" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038147, 0.0901973, 0.143959, 0.220814, 0.34997, 0.567892, 0.931678, 1.53765", \
            "0.0382223, 0.0901836, 0.143879, 0.220753, 0.349901, 0.56774, 0.931527, 1.53766", \
            "0.0387223, 0.0903605, 0.143958, 0.220746, 0.349895, 0.567684, 0.931508, 1.53758", \
            "0.043196, 0.0925785, 0.145217, 0.221322, 0.350071, 0.567671, 0.93152, 1.53755", \
            "0.0517748, 0.0978587, 0.148612, 0.223653, 0.351544, 0.568488, 0.931657, 1.53754", \
            "0.0632871, 0.107261, 0.154941, 0.227403, 0.353399, 0.569619, 0.932785, 1.53829", \
            "0.0765405, 0.121414, 0.165869, 0.234682, 0.357467, 0.571586, 0.933944, 1.53948" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11519, 0.189667, 0.259095, 0.355102, 0.514326, 0.780905, 1.22739, 1.96984", \
            "0.133597, 0.208077, 0.278039, 0.374697, 0.534277, 0.801413, 1.24623, 1.98982", \
            "0.144697, 0.220102, 0.290375, 0.387298, 0.547076, 0.814479, 1.26018, 2.00267", \
            "0.161299, 0.236804, 0.307313, 0.404539, 0.564567, 0.832109, 1.27795, 2.02039", \
            "0.179564, 0.257448, 0.328052, 0.42515, 0.585185, 0.852923, 1.29888, 2.04123", \
            "0.190294, 0.274845, 0.347132, 0.445245, 0.605674, 0.873165, 1.31899, 2.06162", \
            "0.185598, 0.27729, 0.351683, 0.451656, 0.613861, 0.882232, 1.32787, 2.07046", \
            "0.173184, 0.271716, 0.348203, 0.450045, 0.614625, 0.88509, 1.33149, 2.07377" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0452732, 0.141034, 0.239806, 0.378234, 0.607499, 0.991843, 1.63207, 2.69908", \
            "0.0455422, 0.141071, 0.239794, 0.378226, 0.607549, 0.99162, 1.63195, 2.69908", \
            "0.0464732, 0.141336, 0.239839, 0.378244, 0.607543, 0.99158, 1.63174, 2.69905", \
            "0.0480108, 0.141423, 0.239943, 0.378367, 0.607575, 0.991566, 1.63175, 2.69908", \
            "0.0535014, 0.143922, 0.240322, 0.378029, 0.607343, 0.991536, 1.6318, 2.69907", \
            "0.0658982, 0.152377, 0.246592, 0.381865, 0.6084, 0.991466, 1.63147, 2.6989", \
            "0.0772656, 0.161797, 0.254332, 0.388653, 0.613974, 0.993829, 1.63185, 2.69876", \
            "0.0871178, 0.17129, 0.262235, 0.396052, 0.621054, 0.999611, 1.63405, 2.69903" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094602, 0.180204, 0.236984, 0.330256, 0.486841, 0.749386, 1.18238", \
            "0.125998, 0.212398, 0.269384, 0.363315, 0.520174, 0.780523, 1.213", \
            "0.157497, 0.244569, 0.301587, 0.395503, 0.552107, 0.811915, 1.2452", \
            "0.208281, 0.29718, 0.354293, 0.448288, 0.605328, 0.866433, 1.29915", \
            "0.282554, 0.375367, 0.432568, 0.52645, 0.683444, 0.944521, 1.37723", \
            "0.393648, 0.493427, 0.551068, 0.645444, 0.802615, 1.06341, 1.49599", \
            "0.568028, 0.680179, 0.739314, 0.835143, 0.993974, 1.25623, 1.68913" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301434, 0.14364, 0.222542, 0.352971, 0.571478, 0.93524, 1.54164", \
            "0.030353, 0.143588, 0.222525, 0.353028, 0.57146, 0.935536, 1.54177", \
            "0.0314834, 0.143545, 0.222478, 0.35297, 0.571446, 0.935542, 1.54181", \
            "0.0358626, 0.14416, 0.222693, 0.353071, 0.571462, 0.935543, 1.54183", \
            "0.043609, 0.146944, 0.224088, 0.353615, 0.571814, 0.935778, 1.54181", \
            "0.0551654, 0.153204, 0.228762, 0.356861, 0.573752, 0.936582, 1.54234", \
            "0.0714271, 0.16531, 0.238751, 0.365239, 0.580798, 0.942012, 1.54546" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00609009, 0.00637119, 0.00640226, 0.00639336, 0.00642965, 0.00651406, 0.0069186, 0.00673901", \
            "0.00586788, 0.006132, 0.00620416, 0.00624356, 0.00627818, 0.00632102, 0.00627628, 0.0062968", \
            "0.00577624, 0.00604078, 0.00614132, 0.00619593, 0.00623126, 0.00621245, 0.00601042, 0.00600243", \
            "0.00588812, 0.00610689, 0.00621834, 0.00630115, 0.00637288, 0.00643762, 0.00663054, 0.00660301", \
            "0.00648894, 0.0066375, 0.00674045, 0.00683139, 0.00692185, 0.0070215, 0.00717804, 0.00716529", \
            "0.0080004, 0.00808111, 0.00817416, 0.0082721, 0.00838745, 0.00852538, 0.00869596, 0.00882182", \
            "0.0109147, 0.0110599, 0.0112265, 0.011398, 0.0115966, 0.0118248, 0.0120682, 0.0122933" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105996, 0.0108625, 0.0108857, 0.0109067, 0.0109128, 0.0108743, 0.0109132, 0.0108165", \
            "0.0104113, 0.0106804, 0.0107386, 0.010772, 0.0108027, 0.0108138, 0.0107495, 0.0107907", \
            "0.0103537, 0.010643, 0.0107287, 0.0107829, 0.0108382, 0.0108792, 0.0109209, 0.0109209", \
            "0.0104887, 0.0107586, 0.0108699, 0.0109519, 0.0110378, 0.0111201, 0.011238, 0.0111989", \
            "0.0111209, 0.0113321, 0.0114517, 0.0115538, 0.0116676, 0.0117784, 0.0118695, 0.0118623", \
            "0.0126406, 0.0127722, 0.0128912, 0.0130116, 0.0131601, 0.0133228, 0.0134538, 0.0135156", \
            "0.0156463, 0.0157119, 0.0158401, 0.015994, 0.0162058, 0.0164678, 0.0167314, 0.0169292" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00673595, 0.00697257, 0.00695803, 0.00693309, 0.00692939, 0.00697458, 0.00733268, 0.00712804", \
            "0.00647273, 0.00669629, 0.00674757, 0.00676388, 0.00678294, 0.00679088, 0.006792, 0.00678219", \
            "0.00639381, 0.00661668, 0.00670004, 0.00673737, 0.00675, 0.00669683, 0.00648892, 0.0064997", \
            "0.00656318, 0.00674431, 0.00684121, 0.00691044, 0.00696278, 0.00700517, 0.00709874, 0.00717289", \
            "0.00725565, 0.00736612, 0.0074552, 0.00753453, 0.00760982, 0.00767484, 0.00781889, 0.00770349", \
            "0.00890748, 0.00894186, 0.00901681, 0.00910025, 0.00919765, 0.00930677, 0.00941232, 0.00948277", \
            "0.0121298, 0.012205, 0.0123219, 0.0124536, 0.0126216, 0.0128148, 0.0130116, 0.0131984" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106988, 0.0109568, 0.0109516, 0.0109297, 0.0109177, 0.0108247, 0.0109194, 0.0108129", \
            "0.0103583, 0.0105946, 0.0106203, 0.0106203, 0.0106157, 0.0105977, 0.0105124, 0.0105195", \
            "0.0102735, 0.0105236, 0.0105866, 0.0106132, 0.010631, 0.0106265, 0.0106017, 0.0105983", \
            "0.0103318, 0.0105754, 0.0106809, 0.010754, 0.0108224, 0.0108824, 0.0109462, 0.011003", \
            "0.01095, 0.0111152, 0.0112234, 0.0113136, 0.0114052, 0.0114874, 0.0115402, 0.0116136", \
            "0.0125657, 0.0126219, 0.0127188, 0.0128185, 0.0129359, 0.0130573, 0.0131507, 0.0132003", \
            "0.0158501, 0.0158101, 0.015897, 0.016013, 0.0161731, 0.0163666, 0.0165612, 0.0167036" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00676148, 0.00699533, 0.00693708, 0.00686518, 0.00679826, 0.00678092, 0.00711469, 0.00695909", \
            "0.0065205, 0.0067506, 0.0067733, 0.00674956, 0.00673193, 0.00671723, 0.00656899, 0.00655252", \
            "0.00638713, 0.006657, 0.00672665, 0.00673585, 0.0067085, 0.00667984, 0.00640451, 0.00629775", \
            "0.00647045, 0.00673447, 0.00683708, 0.00689243, 0.00691527, 0.00693009, 0.00706978, 0.00673598", \
            "0.00715242, 0.00736447, 0.00747671, 0.00756153, 0.00762673, 0.00767359, 0.00765952, 0.0078157", \
            "0.00934425, 0.00945132, 0.00954522, 0.00963321, 0.00972369, 0.00981778, 0.00990767, 0.00994347", \
            "0.011968, 0.0119878, 0.0120561, 0.012132, 0.0122229, 0.0123308, 0.0124433, 0.0125306", \
            "0.0147663, 0.0147102, 0.0147538, 0.014815, 0.0148982, 0.0150076, 0.0151342, 0.0152339" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121722, 0.0121758, 0.0121544, 0.0122173, 0.0121972, 0.0120434, 0.0123041", \
            "0.0119089, 0.0121073, 0.0121094, 0.0121053, 0.0120778, 0.0121074, 0.0121799", \
            "0.0119309, 0.0122581, 0.0122863, 0.0123345, 0.0124044, 0.0124822, 0.0124712", \
            "0.0123037, 0.0126947, 0.0127549, 0.0128112, 0.012889, 0.0130896, 0.0130049", \
            "0.013414, 0.0137933, 0.0138877, 0.0139752, 0.0140573, 0.014125, 0.0141326", \
            "0.0159344, 0.0162486, 0.0163703, 0.0165022, 0.0166319, 0.0167542, 0.0168265", \
            "0.0210831, 0.0213236, 0.0214718, 0.0216573, 0.0218744, 0.0220968, 0.0222718" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00300901;
      rise_capacitance : 0.00298922;
      rise_capacitance_range (0.00273881, 0.00322742);
      fall_capacitance : 0.0030288;
      fall_capacitance_range (0.00281952, 0.00326677);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00209162, -0.00213853, -0.00214419, -0.00214745, -0.00214907, -0.00214994, -0.00215037" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00209017, 0.00212488, 0.00212844, 0.00213038, 0.00213179, 0.00213248, 0.0021329" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00199401, -0.00204022, -0.00204566, -0.00204859, -0.00204968, -0.00204989, -0.00204905" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00202507, 0.00204217, 0.00204379, 0.00204431, 0.00204461, 0.00204445, 0.00204425" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00138068, -0.00143282, -0.00143823, -0.00143439, -0.00141895, -0.00139107, -0.00135231" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00229623, 0.00233495, 0.00234022, 0.00234549, 0.00235307, 0.00236616, 0.00238885" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00194873, -0.00205611, -0.00207517, -0.00209086, -0.00210347, -0.00211404, -0.00212312" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00248582, 0.00247468, 0.00248123, 0.00247886, 0.0024793, 0.00248004, 0.00248125" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00295351;
      rise_capacitance : 0.00293049;
      rise_capacitance_range (0.00264893, 0.00322566);
      fall_capacitance : 0.00297652;
      fall_capacitance_range (0.00274008, 0.00337185);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00163714, -0.00166857, -0.00167205, -0.00167354, -0.00167378, -0.00167319, -0.00167152" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00177357, 0.00180211, 0.00180542, 0.00180765, 0.0018097, 0.00181163, 0.00181407" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00142845, -0.00143078, -0.00143119, -0.00143073, -0.00143, -0.00142906, -0.0014274" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00173789, 0.00172844, 0.00172806, 0.00172759, 0.00172742, 0.0017277, 0.00172884" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000933253, -0.00097237, -0.000973486, -0.000966725, -0.000949992, -0.000919772, -0.000875674" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00171728, 0.0017478, 0.00175263, 0.00175844, 0.00176824, 0.00178618, 0.00181693" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00135608, -0.0014061, -0.00141398, -0.00142003, -0.00142464, -0.00142816, -0.00143087" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00183769, 0.0018273, 0.0018344, 0.00183401, 0.00183362, 0.00183368, 0.00183365" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00266077;
      rise_capacitance : 0.00269119;
      rise_capacitance_range (0.0026164, 0.00274505);
      fall_capacitance : 0.00263035;
      fall_capacitance_range (0.00258264, 0.00268492);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00128436, -0.00131338, -0.0013168, -0.00131874, -0.00131973, -0.00132024, -0.0013205" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00133023, 0.00131998, 0.00131803, 0.00131725, 0.00131801, 0.0013204, 0.00132451" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00112092, -0.00114878, -0.00115049, -0.00114988, -0.0011473, -0.00114285, -0.00113693" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00129628, 0.00131334, 0.00131472, 0.00131632, 0.00131877, 0.00132247, 0.00132751" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00113886, -0.00116798, -0.00117102, -0.00117279, -0.00117382, -0.00117432, -0.00117456" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00128306, 0.00129926, 0.00129951, 0.00129901, 0.00129805, 0.00129697, 0.00129601" \
          );
        }
      }
    }
  }
}
