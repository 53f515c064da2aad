/* written by python -m plmuller.views c2asym_1 */
library (plmuller_c2asym_1_slow_1p08V_125C) {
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
  cell (c2asym_1) {
    area : 16.3296;
    cell_footprint : "c2asym";
    cell_leakage_power : 409.425;
    leakage_power () {
      value : 420.85;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 482.549;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 375.295;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 441.728;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 326.705;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               - L : - : L, \
               L H : - : N";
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
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.176639, 0.248291, 0.308258, 0.388723, 0.519874, 0.73845, 1.10396, 1.71157", \
            "0.208871, 0.280379, 0.340341, 0.420914, 0.552494, 0.771673, 1.13611, 1.74329", \
            "0.241321, 0.312613, 0.372536, 0.453143, 0.584862, 0.804303, 1.16924, 1.77686", \
            "0.305881, 0.377101, 0.436984, 0.517604, 0.649407, 0.868927, 1.23376, 1.84129", \
            "0.411456, 0.486727, 0.546798, 0.6271, 0.758552, 0.978044, 1.34326, 1.95126", \
            "0.555972, 0.643387, 0.705058, 0.785297, 0.916191, 1.13499, 1.49939, 2.10698", \
            "0.740534, 0.850524, 0.919283, 1.00109, 1.13095, 1.34825, 1.71169, 2.31833" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059965, 0.133605, 0.210903, 0.321557, 0.507208, 0.819681, 1.34109, 2.21073", \
            "0.059863, 0.133649, 0.210912, 0.321556, 0.507186, 0.819717, 1.34129, 2.21076", \
            "0.0600426, 0.133738, 0.210947, 0.32156, 0.507204, 0.819737, 1.34128, 2.21083", \
            "0.061868, 0.134292, 0.211168, 0.321655, 0.507227, 0.819661, 1.34124, 2.2106", \
            "0.0766518, 0.141343, 0.214839, 0.323307, 0.507691, 0.819743, 1.34124, 2.21066", \
            "0.104289, 0.161265, 0.227466, 0.330701, 0.511545, 0.821537, 1.34188, 2.21065", \
            "0.144263, 0.202319, 0.258142, 0.350026, 0.521538, 0.826633, 1.34503, 2.21271" \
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
            "0.198717, 0.270504, 0.330614, 0.411123, 0.542218, 0.760581, 1.12603, 1.73358", \
            "0.23255, 0.304244, 0.36436, 0.445022, 0.576626, 0.795756, 1.1599, 1.7664", \
            "0.263709, 0.335206, 0.395242, 0.475924, 0.607641, 0.826992, 1.1919, 1.79945", \
            "0.324559, 0.395847, 0.455813, 0.536505, 0.668342, 0.887839, 1.25266, 1.86002", \
            "0.428163, 0.50331, 0.563906, 0.644468, 0.776134, 0.995693, 1.36086, 1.96873", \
            "0.579294, 0.663942, 0.72652, 0.807815, 0.939617, 1.15905, 1.52359, 2.13119", \
            "0.781252, 0.8852, 0.953838, 1.03716, 1.16876, 1.38738, 1.75173, 2.3588" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0598362, 0.133557, 0.210883, 0.321546, 0.507203, 0.819842, 1.34118, 2.21065", \
            "0.0598871, 0.133606, 0.210877, 0.321549, 0.507204, 0.81974, 1.34124, 2.21095", \
            "0.0599594, 0.133641, 0.210924, 0.321559, 0.507202, 0.819716, 1.34129, 2.21065", \
            "0.0608548, 0.133985, 0.211036, 0.321591, 0.50719, 0.819662, 1.34117, 2.21072", \
            "0.0714027, 0.140134, 0.214484, 0.323263, 0.507629, 0.819739, 1.34118, 2.21069", \
            "0.0934071, 0.156933, 0.226478, 0.331175, 0.512373, 0.822155, 1.34214, 2.21066", \
            "0.133167, 0.19429, 0.255032, 0.3506, 0.523844, 0.828823, 1.34651, 2.21354" \
          );
        }
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177709, 0.230323, 0.269948, 0.320872, 0.402133, 0.536613, 0.762111, 1.13615", \
            "0.212328, 0.264896, 0.304616, 0.35566, 0.437326, 0.572435, 0.79648, 1.16975", \
            "0.24831, 0.300732, 0.340502, 0.391622, 0.473396, 0.608699, 0.833224, 1.20698", \
            "0.321502, 0.373908, 0.413775, 0.465004, 0.546916, 0.682397, 0.907119, 1.28096", \
            "0.449213, 0.506416, 0.547293, 0.598717, 0.680543, 0.815976, 1.04088, 1.41507", \
            "0.630766, 0.700197, 0.745156, 0.798723, 0.881366, 1.01671, 1.24098, 1.61437", \
            "0.877038, 0.965727, 1.01937, 1.07832, 1.16344, 1.29872, 1.52243, 1.89544" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0495911, 0.0938324, 0.138353, 0.201808, 0.308075, 0.487361, 0.787109, 1.28702", \
            "0.0495983, 0.0938258, 0.138332, 0.201787, 0.308015, 0.487373, 0.787179, 1.28692", \
            "0.0496609, 0.0939327, 0.138395, 0.201784, 0.308078, 0.487323, 0.787129, 1.28703", \
            "0.0505161, 0.0943064, 0.138605, 0.201888, 0.3081, 0.487323, 0.787121, 1.28694", \
            "0.0652804, 0.103181, 0.144071, 0.204956, 0.309308, 0.487718, 0.787199, 1.28695", \
            "0.0950241, 0.129153, 0.165219, 0.220838, 0.319775, 0.493029, 0.789693, 1.28769", \
            "0.142868, 0.176789, 0.207569, 0.255403, 0.344847, 0.509791, 0.800136, 1.2939" \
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
            "0.174029, 0.226242, 0.265617, 0.316275, 0.397157, 0.531114, 0.755837, 1.12881", \
            "0.208764, 0.260951, 0.300429, 0.351213, 0.432508, 0.567051, 0.79036, 1.16256", \
            "0.2447, 0.296755, 0.336308, 0.38717, 0.468578, 0.603347, 0.827137, 1.1998", \
            "0.317544, 0.369723, 0.409411, 0.460422, 0.541977, 0.676896, 0.900774, 1.27347", \
            "0.443136, 0.500643, 0.541512, 0.592803, 0.674291, 0.809158, 1.03326, 1.40626", \
            "0.620515, 0.69092, 0.736191, 0.78987, 0.872354, 1.00721, 1.23058, 1.60272", \
            "0.859403, 0.950025, 1.00455, 1.06412, 1.14957, 1.28466, 1.50755, 1.87925" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0480867, 0.0910892, 0.134077, 0.1957, 0.30046, 0.478843, 0.778134, 1.27736", \
            "0.0481144, 0.0910826, 0.134057, 0.195679, 0.300397, 0.478714, 0.778095, 1.27738", \
            "0.048082, 0.0912109, 0.134073, 0.195689, 0.300446, 0.478813, 0.778102, 1.27733", \
            "0.0491562, 0.0915992, 0.134294, 0.195758, 0.300462, 0.478814, 0.778097, 1.2774", \
            "0.0633515, 0.100482, 0.139877, 0.198851, 0.301677, 0.47908, 0.778139, 1.27744", \
            "0.0903252, 0.124978, 0.159807, 0.213669, 0.311316, 0.484006, 0.779981, 1.27794", \
            "0.130633, 0.167708, 0.198375, 0.24487, 0.33281, 0.497189, 0.787903, 1.28278" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00461018, 0.00483639, 0.00493306, 0.00499187, 0.005033, 0.00505652, 0.00506643, 0.00519742", \
            "0.00458157, 0.00479109, 0.00488751, 0.00495423, 0.00500088, 0.00503254, 0.00508733, 0.00521788", \
            "0.00455896, 0.00473865, 0.00483043, 0.00490202, 0.00496427, 0.0050216, 0.00512961, 0.00522431", \
            "0.00452158, 0.00466111, 0.00474695, 0.00482266, 0.00489348, 0.00494888, 0.00499926, 0.00492613", \
            "0.00456073, 0.00463509, 0.00470419, 0.00477386, 0.00485002, 0.00492348, 0.00499149, 0.00505876", \
            "0.00477528, 0.00474743, 0.00478563, 0.00483716, 0.00490307, 0.00497771, 0.00506084, 0.00514906", \
            "0.00533391, 0.00513993, 0.00512997, 0.00514801, 0.00518941, 0.00525102, 0.00533109, 0.0054301" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00478071, 0.00502152, 0.00513613, 0.00519983, 0.00522644, 0.00522597, 0.00524261, 0.00522196", \
            "0.00470237, 0.00493453, 0.00505044, 0.00512614, 0.00516775, 0.00517606, 0.00515768, 0.00521543", \
            "0.00465929, 0.00486623, 0.00497184, 0.00505082, 0.00510846, 0.00514245, 0.00520104, 0.00530178", \
            "0.0045892, 0.00475532, 0.00485283, 0.00493604, 0.0050103, 0.00507405, 0.00513463, 0.00506732", \
            "0.00456145, 0.00467434, 0.00475705, 0.00483584, 0.00491739, 0.00499026, 0.00504695, 0.00508656", \
            "0.00467078, 0.00469543, 0.00475125, 0.00481439, 0.00489021, 0.00497332, 0.00505455, 0.00512937", \
            "0.00510233, 0.00496496, 0.00497596, 0.0050094, 0.00506298, 0.00513426, 0.00522029, 0.00531001" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00729324, 0.00754621, 0.00759687, 0.00760569, 0.00761822, 0.00762277, 0.00761269, 0.00765154", \
            "0.0071752, 0.00742783, 0.00749605, 0.00752096, 0.00752664, 0.00752431, 0.00750068, 0.00748512", \
            "0.00711327, 0.00733789, 0.00741697, 0.00745662, 0.00747547, 0.00748214, 0.00747391, 0.0074476", \
            "0.0070278, 0.00721312, 0.00730482, 0.00736758, 0.00741194, 0.00743738, 0.00744135, 0.00745293", \
            "0.00703178, 0.00713949, 0.00722585, 0.00730085, 0.00736996, 0.00742826, 0.00747295, 0.00752289", \
            "0.00725163, 0.00722069, 0.00727604, 0.00734152, 0.00741711, 0.00749341, 0.00756111, 0.00761525", \
            "0.00787987, 0.0076137, 0.00760683, 0.00763696, 0.00769409, 0.00777074, 0.00785371, 0.00793183" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00139566;
      rise_capacitance : 0.00140469;
      rise_capacitance_range (0.00132219, 0.00149104);
      fall_capacitance : 0.00138664;
      fall_capacitance_range (0.00132668, 0.00144661);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000769484, -0.000770606, -0.000770849, -0.00077101, -0.000771038, -0.000771117, -0.000771124" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000773505, 0.000774095, 0.000774628, 0.000775413, 0.000777089, 0.000780353, 0.000786237" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000659143, -0.000669766, -0.00067236, -0.000674563, -0.000676264, -0.000677837, -0.000679194" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000753037, 0.000752864, 0.000752176, 0.000752137, 0.00075214, 0.000752076, 0.000752041" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00205362;
      rise_capacitance : 0.00207946;
      rise_capacitance_range (0.00200341, 0.00215552);
      fall_capacitance : 0.00202777;
      fall_capacitance_range (0.0018151, 0.00215648);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000639385, -0.000638428, -0.000639269, -0.000639558, -0.000639572, -0.000639569, -0.000639574" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000847313, 0.000837482, 0.000835211, 0.000833109, 0.000831363, 0.00082978, 0.000828446" \
          );
        }
      }
    }
  }
}
