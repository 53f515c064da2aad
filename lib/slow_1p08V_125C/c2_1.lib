/* written by python -m plmuller.views c2_1 */
library (plmuller_c2_1_slow_1p08V_125C) {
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
  lu_table_template (TIMING_DELAY_8x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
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
  power_lut_template (POWER_8x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2_1) {
    area : 19.9584;
    cell_footprint : "c2";
    cell_leakage_power : 478.543;
    leakage_power () {
      value : 440.837;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 482.567;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 518.05;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 486.837;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 574.214;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 368.756;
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
            "0.210305, 0.341474, 0.42192, 0.55317, 0.772286, 1.13754, 1.74537", \
            "0.240652, 0.371662, 0.45236, 0.584072, 0.803389, 1.16804, 1.77515", \
            "0.270791, 0.401509, 0.482234, 0.614068, 0.833599, 1.19872, 1.80647", \
            "0.330882, 0.461502, 0.542285, 0.674274, 0.893984, 1.25913, 1.86683", \
            "0.436157, 0.570176, 0.650893, 0.782861, 1.00281, 1.36843, 1.97676", \
            "0.594514, 0.738111, 0.819286, 0.951164, 1.17079, 1.536, 2.14428", \
            "0.817714, 0.981781, 1.0644, 1.19622, 1.41538, 1.78027, 2.38797" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603508, 0.210307, 0.321029, 0.506707, 0.819254, 1.3407, 2.21025", \
            "0.0602584, 0.210252, 0.320938, 0.506616, 0.819138, 1.34065, 2.21014", \
            "0.0603306, 0.210273, 0.320935, 0.506604, 0.819099, 1.34062, 2.21014", \
            "0.0609895, 0.210398, 0.320996, 0.506602, 0.819041, 1.34051, 2.21008", \
            "0.069352, 0.212799, 0.322082, 0.506875, 0.819096, 1.34056, 2.21001", \
            "0.0872669, 0.221555, 0.327554, 0.509948, 0.820564, 1.34109, 2.21", \
            "0.1175, 0.241169, 0.340491, 0.517268, 0.824706, 1.34383, 2.21179" \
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
            "0.232124, 0.291379, 0.334381, 0.387645, 0.470556, 0.606161, 0.831008, 1.20433", \
            "0.260046, 0.319216, 0.362275, 0.415743, 0.499085, 0.63496, 0.859346, 1.23202", \
            "0.286877, 0.345885, 0.388972, 0.442497, 0.525891, 0.661867, 0.886444, 1.25956", \
            "0.34075, 0.399761, 0.442948, 0.496594, 0.580111, 0.716219, 0.940912, 1.31419", \
            "0.435722, 0.498192, 0.54257, 0.596822, 0.680567, 0.816768, 1.04161, 1.41507", \
            "0.574726, 0.645261, 0.692804, 0.749309, 0.834691, 0.971691, 1.1967, 1.56972", \
            "0.76185, 0.846824, 0.900619, 0.961365, 1.04953, 1.18761, 1.41271, 1.78613" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060329, 0.104251, 0.146755, 0.207187, 0.310003, 0.486359, 0.78416, 1.28308", \
            "0.0603039, 0.104227, 0.146681, 0.207108, 0.309875, 0.486255, 0.784245, 1.2831", \
            "0.0602792, 0.104291, 0.1467, 0.207081, 0.309905, 0.486237, 0.784172, 1.28306", \
            "0.0607621, 0.104591, 0.146862, 0.207179, 0.309868, 0.486242, 0.784059, 1.28299", \
            "0.0692495, 0.110698, 0.151256, 0.210021, 0.311356, 0.486632, 0.78425, 1.28297", \
            "0.0867463, 0.126386, 0.164832, 0.221122, 0.31962, 0.491852, 0.78673, 1.28387", \
            "0.11636, 0.155657, 0.190707, 0.242332, 0.335009, 0.501895, 0.79292, 1.28816" \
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
            "0.203729, 0.274848, 0.334807, 0.415165, 0.546285, 0.765164, 1.13037, 1.73825", \
            "0.233783, 0.304701, 0.364641, 0.445232, 0.576813, 0.795964, 1.16043, 1.76769", \
            "0.264876, 0.335511, 0.395364, 0.475996, 0.607729, 0.827148, 1.19212, 1.79986", \
            "0.328793, 0.399265, 0.459083, 0.539759, 0.671651, 0.891253, 1.25623, 1.8638", \
            "0.440573, 0.514307, 0.574395, 0.654873, 0.786623, 1.0063, 1.37174, 1.97989", \
            "0.599464, 0.683553, 0.744976, 0.825567, 0.957066, 1.17643, 1.5413, 2.14924", \
            "0.81376, 0.917925, 0.984971, 1.06671, 1.19744, 1.41589, 1.78038, 2.38785" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603214, 0.133157, 0.210358, 0.321072, 0.506728, 0.819279, 1.34093, 2.21026", \
            "0.0603191, 0.133119, 0.21029, 0.320968, 0.50662, 0.819158, 1.34063, 2.21008", \
            "0.0602912, 0.133162, 0.210296, 0.32095, 0.506588, 0.819137, 1.34056, 2.21007", \
            "0.061212, 0.133483, 0.210423, 0.320982, 0.506579, 0.819055, 1.34049, 2.21007", \
            "0.0731424, 0.138967, 0.213254, 0.322264, 0.506827, 0.819043, 1.34055, 2.20995", \
            "0.09718, 0.155455, 0.223616, 0.328399, 0.510408, 0.820865, 1.34113, 2.20997", \
            "0.132054, 0.189499, 0.248368, 0.343809, 0.518337, 0.82517, 1.34433, 2.21216" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.243737, 0.303222, 0.346237, 0.399458, 0.482284, 0.617762, 0.842703, 1.21609", \
            "0.268984, 0.328202, 0.371254, 0.424672, 0.507901, 0.643645, 0.867732, 1.24051", \
            "0.297486, 0.356468, 0.399525, 0.452997, 0.536299, 0.672159, 0.896574, 1.26966", \
            "0.357724, 0.416645, 0.459799, 0.513419, 0.596902, 0.732957, 0.957645, 1.33091", \
            "0.416225, 0.476054, 0.519518, 0.573367, 0.657052, 0.793276, 1.01804, 1.39134", \
            "0.467258, 0.529618, 0.573795, 0.627882, 0.711699, 0.848071, 1.07306, 1.44669", \
            "0.619461, 0.692244, 0.739686, 0.795739, 0.880684, 1.0177, 1.24272, 1.61602", \
            "0.813126, 0.903936, 0.959198, 1.01986, 1.10705, 1.24405, 1.46868, 1.84223" \
          );
        }
        fall_transition (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603711, 0.10427, 0.146802, 0.207236, 0.310108, 0.486429, 0.784444, 1.28338", \
            "0.0603122, 0.104218, 0.146719, 0.207131, 0.309942, 0.486242, 0.784248, 1.2831", \
            "0.0603161, 0.104285, 0.146742, 0.20715, 0.309955, 0.486211, 0.784219, 1.283", \
            "0.0607027, 0.104641, 0.146921, 0.207231, 0.309967, 0.486252, 0.784179, 1.283", \
            "0.0645172, 0.106193, 0.147845, 0.207749, 0.310152, 0.486328, 0.784096, 1.28304", \
            "0.0711628, 0.110922, 0.151054, 0.209761, 0.31111, 0.486653, 0.784252, 1.28303", \
            "0.0956752, 0.131566, 0.167544, 0.222239, 0.319915, 0.492077, 0.787035, 1.28382", \
            "0.131179, 0.168847, 0.200309, 0.248051, 0.337278, 0.502385, 0.793255, 1.28881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00446684, 0.00483229, 0.00490367, 0.0049336, 0.00494393, 0.00499127, 0.00494127", \
            "0.00434145, 0.00469677, 0.00477651, 0.00482636, 0.00483462, 0.00481755, 0.0048451", \
            "0.00428088, 0.00460135, 0.0046839, 0.00474558, 0.00478156, 0.00483845, 0.00498004", \
            "0.00418561, 0.00446052, 0.00454805, 0.00462808, 0.00470127, 0.00477721, 0.00475853", \
            "0.00411861, 0.00433275, 0.00441759, 0.00450712, 0.00458847, 0.00465711, 0.00472483", \
            "0.00422588, 0.00433577, 0.00440495, 0.0044866, 0.00457572, 0.00467007, 0.00477516", \
            "0.00469006, 0.00464269, 0.00468509, 0.0047474, 0.00482739, 0.00492515, 0.0050432" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00840822, 0.00865062, 0.00873027, 0.00876508, 0.00879863, 0.0088266, 0.00884276, 0.00885785", \
            "0.00832337, 0.00856048, 0.00864852, 0.00869377, 0.00871982, 0.00874386, 0.00874764, 0.00875909", \
            "0.00828173, 0.00849786, 0.00858953, 0.0086437, 0.00868168, 0.00871556, 0.00873093, 0.00875085", \
            "0.00821341, 0.00839744, 0.00849595, 0.00856669, 0.00862376, 0.00867587, 0.00871269, 0.00873447", \
            "0.00817822, 0.0083087, 0.00840395, 0.00848636, 0.00856652, 0.00864774, 0.00872305, 0.00877793", \
            "0.00831684, 0.00835052, 0.0084217, 0.00849809, 0.00858656, 0.00868675, 0.00879136, 0.00886851", \
            "0.00882129, 0.00870527, 0.00873108, 0.00878186, 0.00885927, 0.00896636, 0.00909065, 0.00920276" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0049568, 0.00519837, 0.00530379, 0.00535225, 0.00536661, 0.00535738, 0.00537544, 0.00533751", \
            "0.00485091, 0.00507941, 0.00518609, 0.00525166, 0.00528394, 0.00528263, 0.00525918, 0.00531262", \
            "0.00478658, 0.00498248, 0.0050789, 0.0051503, 0.00520008, 0.00522525, 0.0052831, 0.00538168", \
            "0.00468755, 0.00483916, 0.00492899, 0.00500742, 0.00507869, 0.00514064, 0.00520026, 0.00515261", \
            "0.00466729, 0.00476237, 0.00483827, 0.00491379, 0.00499391, 0.00506564, 0.00511796, 0.00514915", \
            "0.00486528, 0.00487252, 0.00492088, 0.00498031, 0.0050533, 0.00513389, 0.00521407, 0.00529559", \
            "0.00546557, 0.00533841, 0.00534412, 0.00537406, 0.005426, 0.0054968, 0.00558147, 0.00567811" \
          );
        }
        fall_power (POWER_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00824837, 0.00850218, 0.00857663, 0.00859716, 0.00859936, 0.00859706, 0.00859559, 0.00859642", \
            "0.00808295, 0.00832396, 0.00840726, 0.00843915, 0.00844449, 0.00844417, 0.00843261, 0.00843174", \
            "0.00800671, 0.00821896, 0.00830349, 0.0083458, 0.00836476, 0.008373, 0.00837282, 0.00837102", \
            "0.00791094, 0.00807604, 0.00816498, 0.00822719, 0.00827144, 0.0083031, 0.0083181, 0.00831992", \
            "0.00784738, 0.00798827, 0.00808095, 0.00815619, 0.00822072, 0.00827381, 0.00831055, 0.00832941", \
            "0.00783966, 0.0079439, 0.00803135, 0.00811042, 0.00818651, 0.00825738, 0.00831652, 0.00835864", \
            "0.00801968, 0.00800337, 0.00806015, 0.00812752, 0.00820754, 0.00829623, 0.00838194, 0.00844826", \
            "0.00862393, 0.00843482, 0.00843676, 0.00847208, 0.00853531, 0.00862487, 0.00872593, 0.00881429" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0033781;
      rise_capacitance : 0.00336551;
      rise_capacitance_range (0.00325855, 0.00352815);
      fall_capacitance : 0.00339068;
      fall_capacitance_range (0.00330861, 0.00346158);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00179828, -0.00179134, -0.00179019, -0.00178946, -0.00178872, -0.00178753, -0.00178591" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181536, 0.00179469, 0.00179162, 0.00178899, 0.00178765, 0.00178682, 0.00178604" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00152771, -0.00158694, -0.00160286, -0.0016177, -0.00163106, -0.00164276, -0.00165364" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00190895, 0.0019171, 0.00191767, 0.00191783, 0.00191838, 0.00191985, 0.00192177" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00320853;
      rise_capacitance : 0.00318922;
      rise_capacitance_range (0.00306894, 0.00333801);
      fall_capacitance : 0.00322785;
      fall_capacitance_range (0.00306588, 0.00345308);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00117067, -0.00116614, -0.00116495, -0.00116399, -0.00116307, -0.00116166, -0.00115961" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00141381, 0.0013775, 0.00137254, 0.00136875, 0.00136731, 0.00136691, 0.00136795" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00103106, -0.00104788, -0.0010526, -0.00105721, -0.0010612, -0.0010645, -0.00106702" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00139816, 0.00139608, 0.00139418, 0.00139379, 0.00139343, 0.00139312, 0.00139277" \
          );
        }
      }
    }
  }
}
